import re
from pathlib import Path

import pytest

from leed import trim

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.03  # V of full scale per trim code


def linear_part(offset=1.68, step=STEP):
    """A table of V(OUTP)-V(OUTN) whose full scale is offset + step * trim, symmetric about zero."""
    table = {}
    for code_trim in range(trim.TRIM_CODES):
        scale = offset + step * code_trim
        for code in (0, 64, 191, 255):
            table[code_trim, code] = (code - 127.5) / 255 * scale
    return table


def answer(outp="1.41", outn="0.37", temp="27.000000"):
    return [f"Doing analysis at TEMP = {temp} and TNOM = 27.000000\n", "\n",
            "No. of Data Rows : 1\n", f"v(outp) = {outp}\n", f"v(outn) = {outn}\n"]


# LOGIC LINES

def test_levels_of_a_code():
    levels = trim.levels(13, 191, 1.7)
    assert sum(levels[f"t{k}"] > 0 for k in range(1, 64)) == 47
    assert levels["t47"] == 1.7 and levels["t48"] == 0 and levels["tb48"] == 1.7
    assert levels["b0"] == levels["b1"] == 1.7 and levels["bb0"] == levels["bb1"] == 0
    assert [levels[f"trim{bit}"] for bit in range(5)] == [1.7, 0, 1.7, 1.7, 0]


def test_full_code_turns_every_cell():
    levels = trim.levels(0, 255, 1.8)
    assert all(levels[f"t{k}"] == 1.8 and levels[f"tb{k}"] == 0 for k in range(1, 64))


def test_code_out_of_range_fails():
    with pytest.raises(trim.TrimError, match="out of range"):
        trim.levels(32, 0, 1.8)


def test_deck_feeds_every_port_of_the_core(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = trim.deck(header, netlist, tmp_path / "root")
    assert f".include {header}" in text and f".include {netlist}" in text
    assert f".include {tmp_path / 'root'}/spice/leed.spice" in text

    # Every port of leed_analog but VSS is driven by the net of its own name.
    core = next(line for line in text.splitlines() if line.startswith("xcore")).split()
    netlist_text = re.sub(r"\n\+", " ", (ROOT / "spice" / "leed.spice").read_text())
    ports = re.search(r"(?m)^\.subckt leed_analog (.*)$", netlist_text).group(1).split()
    assert core[-1] == "leed_analog" and len(core) == len(ports) + 2
    nets = dict(zip((port.lower() for port in ports), (net.lower() for net in core[1:-1])))
    assert nets.pop("vss") == "0"
    assert all(net == port for port, net in nets.items())


# READING

def test_parse_gives_the_difference():
    assert trim.parse(answer(), 27) == pytest.approx(1.04)
    assert trim.parse(answer(outp="0.37", outn="1.41"), 27) == pytest.approx(-1.04)


def test_parse_of_a_missing_output_fails():
    with pytest.raises(trim.TrimError, match="no v\\(outn\\)"):
        trim.parse(answer()[:-1], 27)


def test_parse_of_nan_fails():
    with pytest.raises(trim.TrimError, match="unparsed"):
        trim.parse(answer(outp="nan"), 27)


def test_parse_of_a_garbled_line_fails():
    with pytest.raises(trim.TrimError, match="unparsed"):
        trim.parse(answer(outn="1.2.3"), 27)


def test_parse_of_a_failed_operating_point_fails():
    lines = answer()
    lines.insert(1, "Error: The operating point could not be found\n")
    with pytest.raises(trim.TrimError, match="operating point"):
        trim.parse(lines, 27)


def test_parse_at_another_temperature_fails():
    with pytest.raises(trim.TrimError, match="-40"):
        trim.parse(answer(temp="-40.000000"), 27)


# FIGURES

def test_full_scale_and_estimate():
    table = linear_part()
    assert trim.full_scale(table, 10) == pytest.approx(1.98)
    assert trim.estimated_full_scale(table, 10) == pytest.approx(1.98)


def test_estimate_ignores_a_clipped_top_code():
    table = linear_part()
    table[31, 255] -= 0.2
    assert trim.full_scale(table, 31) == pytest.approx(2.41)
    assert trim.estimated_full_scale(table, 31) == pytest.approx(2.61)


def test_missing_code_fails():
    table = linear_part()
    del table[16, 191]
    with pytest.raises(trim.TrimError, match="trim 16, code 191"):
        trim.trim_range(table)


def test_range_against_the_middle_code():
    low, high = trim.trim_range(linear_part(offset=1.6, step=0.025))
    assert low == pytest.approx(-20.0)
    assert high == pytest.approx(0.375 / 2.0 * 100)


def test_percent_sign():
    assert trim.percent(2.0604, 2.04) == pytest.approx(1.0)
    assert trim.percent(2.0196, 2.04) == pytest.approx(-1.0)


def test_nearest_best_first_or_last():
    assert trim.nearest({3: 2.041, 4: 2.06, 5: 2.10}) == 3
    assert trim.nearest({3: 1.90, 4: 2.02, 5: 2.039}) == 5
    assert trim.nearest({5: 2.039, 4: 2.02, 3: 1.90}) == 5


def test_nearest_takes_the_lower_code_on_a_tie():
    assert trim.nearest({8: 2.5, 7: 1.5}, target=2.0) == 7
    assert trim.nearest({7: 1.5, 8: 2.5}, target=2.0) == 7


def test_search_finds_the_nearest_code_and_measures_few():
    table = linear_part()
    measured = []

    def measure(code):
        measured.append(code)
        return trim.full_scale(table, code)

    assert trim.search(measure) == 12  # 1.68 + 12 * 0.03 = 2.04
    assert len(set(measured)) <= 7


@pytest.mark.parametrize("offset, expected", [(2.03, 0), (2.05, 0), (1.10, 31), (1.12, 31), (1.683, 12), (1.70, 11)])
def test_search_at_the_ends_and_between_codes(offset, expected):
    table = linear_part(offset=offset)
    assert trim.search(lambda code: trim.full_scale(table, code)) == expected


def test_search_agrees_with_a_full_sweep():
    table = linear_part(offset=1.701, step=0.0291)
    sweep = {code: trim.full_scale(table, code) for code in range(trim.TRIM_CODES)}
    assert trim.search(sweep.get) == trim.nearest(sweep)


def test_main_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main() == 1
    assert capsys.readouterr().err.startswith("error: $SIGNOFF_DIR")


def test_main_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    assert trim.main() == 1
    assert "header.spice: no such file" in capsys.readouterr().err


# POLY-REFERENCED IREF

def test_deck_holds_both_references_with_the_poly_one_off(tmp_path):
    text = trim.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "root")
    assert "iref VDDA IREF dc 10u" in text
    assert "firef VDDA IREF vbgsense 0" in text and "sky130_fd_pr__res_high_po" in text


def test_report_gives_each_reference_its_own_drift(tmp_path, capsys):
    # Trimmed at 27 C on each reference, the hot part gains 10 % on the ideal IREF and 2 % on the poly one.
    tables = {(27.0, "ideal"): linear_part(), (125.0, "ideal"): linear_part(offset=1.68 * 1.1, step=STEP * 1.1),
              (27.0, "poly"): linear_part(offset=1.5), (125.0, "poly"): linear_part(offset=1.5 * 1.02, step=STEP * 1.02)}
    chosen_cold, chosen_poly = 12, 18
    trim.report(tables, 125.0, 5, chosen_cold, chosen_poly, tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["drift_pct"]) == pytest.approx(((1.68 + STEP * 12) * 1.1 / 2.04 - 1) * 100, abs=1e-3)
    assert float(printed["drift_polyref_pct"]) == pytest.approx(((1.5 + STEP * 18) * 1.02 / 2.04 - 1) * 100, abs=1e-3)
    assert "poly IREF trim 18" in (tmp_path / "trim.log").read_text()
