# Power-down design notes

EN is a VDDD-domain input, active high. With EN low every bias current of the macro stops, the
switch lines hold code 0 and both outputs are pulled to VSS. The SoC is expected to stop CLK and
may leave IREF connected.

## Circuit

The logic folds EN into the asynchronous reset of its two-flop synchroniser
(`reset_n = RST_N & EN`), so EN low clears the switch lines at once, exactly as RST_N does, and
the lines take CODE again from the third rising CLK edge after EN rises.

In `leed_bias` a pair of inverters on VDDA buffers EN into OFF (high while the macro is off) and
ENA (its complement). VDDD may sit 0.2 V below VDDA, so a pfet gated straight from EN would not
turn fully off. Both inverters are W=0.42 L=0.5, which keeps the current of the first one small
when its input sits 0.2 V below VDDA.

| Device | Node | With EN low | Size | Reason |
|---|---|---|---|---|
| xsrp, xsrn | IREF pin to iref_in | open | lvt pfet W=2 L=0.5, nfet W=1 L=0.5 | a transmission gate, because the pin sits near 1.1 V at ss and -40 C, where neither device alone has much overdrive |
| xcrg | refg, the reference diode gate | VSS | nfet W=0.42 L=1 | L=1 keeps the leakage far below a 1 uA unit at ff and 125 C |
| xctr | trg, the trim reference gate | VSS | nfet W=0.42 L=1 | as above |
| xcbg | bg, the IBP diode gate | VSS | nfet W=0.42 L=1 | so nothing pulls against the VBP and VCASP clamps |
| xcvbn, xcvbnc | VBN, VBNC | VSS | nfet W=0.42 L=1 | sinks off |
| xcmg | mg, the master mirror gate | VDDA | pfet W=0.42 L=0.5 | I_M off |
| xcvbp | VBP | VDDA | pfet W=1 L=0.5 | lifts about 20 pF of array gates within a microsecond |
| xcvcp | VCASP | VDDA | pfet W=0.42 L=0.5 | array cascodes off |
| Xoffb (leed_ota_core) | vbn of the OTA | VSS | nfet W=0.42 L=1 | tail, sinks, CMFB tails and replica off |
| Xoffl (leed_ota_core) | vpbo of the OTA | VDDA | pfet W=0.42 L=0.5 | output loads off |
| Xoffp, Xoffn (leed_ota_core) | OUTP, OUTN | VSS | nfet W=1 L=0.5 | defined outputs, about 2 fF beside the 2 pF load |

The series switch is needed because the 23 kOhm reference resistor runs from IREF to the diode
gate. With only the gate pulled down, the pin would still sink its whole 10 uA at about 0.25 V.
With the switch open the pin rises to the compliance of the SoC's source and its current falls to
what the switch leaks.

## Wake-up

When EN rises the reference and the master mirror are back within a few hundred nanoseconds.
VBP is the slow node. It starts at VDDA and only IBP (0.32 I_M, 2.5 uA at TRIM 0 and 3.3 uA at
TRIM 16) pulls the array's gates down, so TRIM 0 wakes slowest. The full scale follows once VBP
comes within a fraction of a millivolt of its final value.

## Benches

Two decks run the whole macro with its logic, from an IREF fed by a pfet mirror on its own
supply.

- `tb/powerdown.sp` runs codes 255 and 0 at 10 MS/s, lets EN fall during code 0 and stops the
  clock. The idle current into VDDA, VDDD and IREF is averaged from 2 to 2.5 us, 1.5 us after EN
  fell. The deck is short and runs at TRIM 16 alone, because the fault `iref_switch` reruns it
  and every trim unit is off with EN low.
- `tb/wakeup.sp` starts from the power-down state (EN low, CLK stopped, code 255 on the pins,
  IREF at its source's compliance in the operating point). EN rises at 1 us, the clock runs for
  four edges and loads code 255, and the output is followed for 12 us. Code 255 puts half the
  full scale on the output, so the full scale is settled to 0.5 LSB once V(OUTP, OUTN) stays
  within a quarter LSB of its final value. It runs at TRIM 16 and again at TRIM 0.

## Failures met

- The first cut clamped only the bias nodes of `leed_bias` and the outputs. With EN low the
  current into VDDA was still 105 uA 0.5 us after EN fell and 45 uA at 1.4 us, falling as 1/t
  (a scratch deck of leed_analog at tt with the extracted array, no logic, not kept). With IBO
  gone, each diode-connected gate of the OTA's bias chain discharged only through its own
  falling subthreshold current, while its mirrors, 32 times wider for the output loads and about
  50 times for the vbn legs, kept conducting. Clamping vbn to VSS and vpbo to VDDA, with ENA
  routed to the OTA, brought the same deck to 0.11 uA 1 us after EN fell.
- The first power-down deck read 3.5 uA of idle current at tt, 3.4 uA of it from VDDD. The
  code for the wake-up changed inside the idle window, and the decoder, which runs with EN low,
  switched. The code now changes before the window.
- The first power-down deck, which then also held the wake-up, used a 10 ns print step over
  15 us and ran for over 20 minutes a run at tt. ngspice bounds the time step by the print step, and every time point costs the
  logic cells, so the deck now uses 100 ns, with the clock and code edges still breaking the
  steps. The wake-up time at TRIM 16 and tt read 5.68 us either way (5.68 us in the scratch
  deck without logic at 10 ns).
- The power-down deck did not finish at ss_m40C_1v70 with KLU, which there needs about nine
  times the Newton iterations of the default solver while EN is low. Without KLU it runs in
  11.6 minutes and meets every power-down row at ss: idle 0.096 uA, wake-up 5.81 us at TRIM 16
  and 7.00 us at TRIM 0, common mode 3.0 mV after wake-up (`signoff sim signoff/leed.toml
  powerdown --corner ss_m40C_1v70 --samples 0`, schematic with the extracted array). The rows
  are now judged at every corner (`benches.md`). That deck still held the wake-up after the
  idle window, so the fault `iref_switch`, which needs only the idle current, reran all of it
  (969 s at tt in the CI run of 89950ff). The wake-up now has
  its own deck, and the power-down deck ends after the idle window. That saved less than hoped.
  The power-down deck alone at TRIM 16 still took 11.7 CPU minutes at tt (`signoff sim
  signoff/leed.toml powerdown --corner tt_27C_1v80 --samples 0`, beside nine other simulations),
  against 6 to 13 minutes for both passes of the wake-up deck, so the 2.5 us with EN falling set
  most of the time. Why that stretch is slow was not found.
