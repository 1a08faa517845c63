import argparse
import re
import statistics
import sys
from pathlib import Path

CORE = "m.xdac.xtia.xota.xcore."
SENSE = "r.xdac.xtia.xota.xsense."
NFET, NFET_LVT, PFET = "msky130_fd_pr__nfet_01v8", "msky130_fd_pr__nfet_01v8_lvt", "msky130_fd_pr__pfet_01v8"
UNITS = range(1, 8)
FIELD = re.compile(r"\w+=[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CODES = (0, 128, 255)


def fet(name, model):
    return f"@{CORE}{name}.{model}"


# device groups whose mismatch is switched off one at a time
GROUPS = {
    "fold": [fet(f"x{side}_{unit}", PFET) for side in ("fp", "fn", "pdb") for unit in UNITS],
    "tail": [fet("xtail", NFET), fet("xrtail", NFET)],
    "sink": [fet(name, NFET) for name in ("xsp", "xsn", "xcmta", "xcmtb")],
    "pair": [fet("xcma", NFET_LVT), fet("xcmb", NFET_LVT)],
    "sense": [f"@{SENSE}xrs{side}_{segment}.{part}" for side in ("p", "n") for segment in range(1, 9)
              for part in ("rhead", "rbody")],
}

QUANTITIES = {
    "err_mv": "1e3*((v(outp) + v(outn))/2 - v(vcm))",
    "cms_mv": "1e3*(v(xdac.xtia.xota.cms) - v(vcm))",
    "diff_v": "v(outp) - v(outn)",
    "idiode": " + ".join(f"{fet(f'xpdb_{unit}', PFET)}[id]" for unit in UNITS),
    "ifoldp": " + ".join(f"{fet(f'xfp_{unit}', PFET)}[id]" for unit in UNITS),
    "ifoldn": " + ".join(f"{fet(f'xfn_{unit}', PFET)}[id]" for unit in UNITS),
    "itail": f"{fet('xtail', NFET)}[id]",
    "irep": f"{fet('xrtail', NFET)}[id]",
    "isinkp": f"{fet('xsp', NFET)}[id]",
    "isinkn": f"{fet('xsn', NFET)}[id]",
    "icmta": f"{fet('xcmta', NFET)}[id]",
    "icmtb": f"{fet('xcmtb', NFET)}[id]",
    "ia": f"{fet('xcma', NFET_LVT)}[id]",
    "ib": f"{fet('xcmb', NFET_LVT)}[id]",
}

LINE = """.subckt leed_static_line T TB CODE k=1
bt t_drive 0 v=v(CODE) > {4*k-0.5} ? {vddd} : 0
rt t_drive T 1k
btb tb_drive 0 v=v(CODE) > {4*k-0.5} ? 0 : {vddd}
rtb tb_drive TB 1k
.ends leed_static_line
"""

# B0 and B1 follow the code only at 0, 128 and 255, the codes that the static bench reads
BITS = """vcode code 0 0
bb0 b0_drive 0 v=v(code) > 254.5 ? {vddd} : 0
rb0 b0_drive B0 1k
bbb0 bb0_drive 0 v=v(code) > 254.5 ? 0 : {vddd}
rbb0 bb0_drive BB0 1k
bb1 b1_drive 0 v=v(code) > 254.5 ? {vddd} : 0
rb1 b1_drive B1 1k
bbb1 bb1_drive 0 v=v(code) > 254.5 ? 0 : {vddd}
rbb1 bb1_drive BB1 1k
"""


# DECK

def parameter(device):
    return "resistance" if device.startswith("@r.") else "delvto"


def measure(tag):
    lines = []
    for name, expression in QUANTITIES.items():
        scale = "" if name.endswith(("_mv", "_v")) else "1e6*"
        lines.append(f"let q_{name} = {scale}({expression})")
    lines.append(f'echo "ROW {tag} ' + " ".join(f"{name}=$&q_{name}" for name in QUANTITIES) + '"')
    return lines


def sweep(config, codes=CODES):
    lines = []
    for code in codes:
        lines += [f"alter vcode dc={code}", "op"] + measure(f"{config} {code}")
    return lines


def control(nominal=None):
    """Control block: the nominal sweep and its device values, or every switch-off sweep of a seed."""
    lines = [".control"]
    if nominal is None:
        lines += sweep("nominal")
        for group, devices in GROUPS.items():
            for index, device in enumerate(devices):
                lines += [f"let n_{group}_{index} = {device}[{parameter(device)}]", f'echo "NOM {device} $&n_{group}_{index}"']
    else:
        for group, devices in GROUPS.items():
            for index, device in enumerate(devices):
                lines.append(f"let s_{group}_{index} = {device}[{parameter(device)}]")
        lines += sweep("full")
        # alter keeps the other devices' draws, which a new parse with another switch would not
        for group, devices in GROUPS.items():
            lines += [f"alter {device}[{parameter(device)}] = {nominal[device]}" for device in devices]
            lines += sweep(f"no_{group}", (0, 255))
            lines += [f"alter {device}[{parameter(device)}] = $&s_{group}_{index}" for index, device in enumerate(devices)]
        for devices in GROUPS.values():
            lines += [f"alter {device}[{parameter(device)}] = {nominal[device]}" for device in devices]
        lines += sweep("no_all", (0, 255))
    return "\n".join(lines + [".endc", ""])


def deck(run, seed, block, mismatch=True):
    """The static bench's run.sp from signoff with its switch lines held by vcode and a new control block."""
    text = re.sub(r"\.option seed=\d+", f".option seed={seed}", run)
    text = re.sub(r"\.subckt leed_static_line.*?\.ends leed_static_line\n", lambda match: LINE, text, flags=re.S)
    text = re.sub(r"^(xline\d+ T\d+ TB\d+) leed_static_line", r"\1 code leed_static_line", text, flags=re.M)
    text = re.sub(r"^vb0 .*?^rbb1 .*?\n", lambda match: BITS, text, flags=re.S | re.M)
    text = re.sub(r"^\.control\n.*?^\.endc\n", lambda match: block, text, flags=re.S | re.M)
    if not mismatch:
        text = re.sub(r"^\.param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0", text, flags=re.M)
    return text


# LOG

def rows(text):
    """{(config, code): {quantity: value}} from an ngspice log."""
    # ngspice's stderr notes can land inside an echoed line, so they are dropped first
    text = re.sub(r"(Note: |Using SPARSE|Doing analysis|No\. of Data Rows|option SCALE)[^\n]*\n", "", text)
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["ROW"] and all(FIELD.fullmatch(field) for field in fields[3:]):
            table[(fields[1], int(fields[2]))] = {key: float(value) for key, value in (field.split("=") for field in fields[3:])}
    return table


def nominal_values(text):
    return {fields[1]: float(fields[2]) for fields in (line.split() for line in text.splitlines()) if fields[:1] == ["NOM"]}


# REPORT

def currents(row):
    """Fold against diode, tail against replica, sinks against CMFB tails, in uA."""
    return (row["idiode"] - (row["ifoldp"] + row["ifoldn"]) / 2,
            row["itail"] / 2 - row["irep"],
            (row["isinkp"] + row["isinkn"]) / 2 - (row["icmta"] + row["icmtb"]) / 2)


def rms(values):
    return (sum(value * value for value in values) / len(values)) ** 0.5


def report(nominal, seeds, out):
    """Spread of each group's contribution over the seeds, at codes 0 and 255."""
    names = list(GROUPS) + ["rest"]
    full = {code: [seed[("full", code)]["err_mv"] for seed in seeds.values()] for code in CODES}
    folded = [max(abs(seed[("full", code)]["err_mv"]) for code in CODES) for seed in seeds.values()]
    print(f"{len(seeds)} seeds, nominal error {nominal[('nominal', 0)]['err_mv']:+.2f} mV", file=out)
    for code in CODES:
        print(f"code {code}: mean {statistics.mean(full[code]):+.2f} mV, sigma {statistics.stdev(full[code]):.2f} mV", file=out)
    print(f"folded: mean {statistics.mean(folded):.2f} mV, sigma {statistics.stdev(folded):.2f} mV", file=out)

    for code in (0, 255):
        contribution = {name: [] for name in names}
        residual = []
        for seed in seeds.values():
            error = seed[("full", code)]["err_mv"]
            for group in GROUPS:
                contribution[group].append(error - seed[(f"no_{group}", code)]["err_mv"])
            contribution["rest"].append(seed[("no_all", code)]["err_mv"] - nominal[("nominal", code)]["err_mv"])
            residual.append(error - nominal[("nominal", code)]["err_mv"] - sum(values[-1] for values in contribution.values()))
        variance = statistics.variance(full[code])
        print(f"code {code}: group, sigma mV, share of variance", file=out)
        for name in names:
            print(f"  {name:6s} {statistics.stdev(contribution[name]):5.2f} {statistics.variance(contribution[name]) / variance:5.2f}", file=out)
        print(f"  closure: rms {rms(residual):.3f} mV, worst {max(map(abs, residual)):.3f} mV", file=out)

    # the sink group splits into the mean, which enters Ir, and the CMFB tails' difference
    gain = statistics.median((seed[("full", 0)]["cms_mv"] - seed[("no_fold", 0)]["cms_mv"])
                             / (sum(currents(seed[("full", 0)])) - sum(currents(seed[("no_fold", 0)])))
                             for seed in seeds.values())
    mean_part = [gain * (currents(seed[("full", 0)])[2] - currents(seed[("no_sink", 0)])[2]) for seed in seeds.values()]
    whole = [seed[("full", 0)]["err_mv"] - seed[("no_sink", 0)]["err_mv"] for seed in seeds.values()]
    print(f"CMS per uA of Ir: {gain:.2f} mV", file=out)
    print(f"sink group at code 0: mean of sinks against tails {statistics.stdev(mean_part):.2f} mV, "
          f"tail difference {statistics.stdev([a - b for a, b in zip(whole, mean_part)]):.2f} mV", file=out)
    for index, name in enumerate(("fold", "tail", "sink")):
        values = [currents(seed[("full", 0)])[index] for seed in seeds.values()]
        print(f"current term {name}: mean {statistics.mean(values):+.3f} uA, sigma {statistics.stdev(values):.3f} uA, "
              f"{gain * statistics.stdev(values):.2f} mV", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leed.cm_spread")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("deck", help="operating-point deck from a run.sp of the static bench")
    make.add_argument("run")
    make.add_argument("seed", type=int)
    make.add_argument("out")
    make.add_argument("--nominal", help="log of the nominal deck; without it, the nominal deck is written")
    summary = commands.add_parser("report", help="spread of each group from the nominal log and the seed logs")
    summary.add_argument("nominal")
    summary.add_argument("logs", nargs="+")
    args = parser.parse_args(argv)

    if args.command == "deck":
        run = Path(args.run).read_text()
        if args.nominal:
            text = deck(run, args.seed, control(nominal_values(Path(args.nominal).read_text())))
        else:
            text = deck(run, args.seed, control(), mismatch=False)
        Path(args.out).write_text(text)
    else:
        seeds = {path: rows(Path(path).read_text()) for path in args.logs}
        seeds = {path: table for path, table in seeds.items() if ("no_all", 255) in table}
        report(rows(Path(args.nominal).read_text()), seeds, sys.stdout)


if __name__ == "__main__":
    main()
