"""Dummy-matrix model: wiring, terminal capacitance, generator and read bench"""

import os
import re
from pathlib import Path

import pytest

from kosmorad.benches import cell, timestep
from kosmorad.kit import SimulationError
from kosmorad.reduced import bench, column, flip, model, place, terminal, wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reduced"
EXTRACTED = ROOT / "build" / "extracted"

# the unit test of the dummy column against the extracted 16x16 (design review R5, R19)
COLUMN_TOLERANCE = 0.05


def made_up_wiring():
    line = wiring.LineWiring(line_ohm=2.0, branch_ohm=240.0, ground_ff=0.6, coupling_ff=0.4)
    outer = wiring.LineWiring(line_ohm=2.0, branch_ohm=240.0, ground_ff=0.9, coupling_ff=0.0)
    word = wiring.LineWiring(line_ohm=2.5, branch_ohm=230.0, ground_ff=1.4, coupling_ff=0.0)
    return wiring.ArrayWiring({"outer_bl": outer, "inner_bl": line, "inner_blb": line, "word_line": word},
                              {"BL": 0.7, "BLB": 0.8, "WL": 1.3})


MADE_UP_TERMINAL = terminal.Terminal(bias=3.3, line_ff=0.25, gate_ff=0.5)


def capacitors(text, net):
    """Capacitors of a model netlist with one end on a net's pieces, fF"""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C") and any(re.fullmatch(rf"{net}(_[rtk]\d+|_lumped)?", word, re.I)
                                                      for word in words[1:3]):
            total += float(words[3].rstrip("f"))
    return total


# dummy wiring

def test_wiring_of_a_hand_written_column():
    print("reading a two-cell column whose values are worked by hand")
    extraction = wiring.read(CASES / "column_2.spice")
    found = wiring.line(extraction, "BL0", "BL1", 2)

    # port to the near terminal 2 + 240, to the far one 2 + 4 + 240
    assert found.branch_ohm == pytest.approx(242)
    assert found.line_ohm == pytest.approx(4)
    assert found.ground_ff == pytest.approx((1.0 + 0.2) / 2)
    assert found.coupling_ff == pytest.approx(0.5 / 2)


def test_wiring_refuses_a_garbled_value():
    with pytest.raises(wiring.WiringError, match="plain number"):
        wiring.read(CASES / "column_2_garbled.spice")


def test_wiring_refuses_a_short_line():
    with pytest.raises(wiring.WiringError, match="R2 has no value"):
        wiring.read(CASES / "column_2_short_line.spice")


def test_wiring_refuses_a_netlist_without_capacitors():
    with pytest.raises(wiring.WiringError, match="no wiring capacitor"):
        wiring.read(CASES / "column_2_no_capacitors.spice")


def test_wiring_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(wiring.WiringError, match="make extract"):
        wiring.load(tmp_path)


def test_wiring_refuses_a_wrong_cell_count():
    extraction = wiring.read(CASES / "column_2.spice")
    with pytest.raises(wiring.WiringError, match="expected 3"):
        wiring.line(extraction, "BL0", "BL1", 3)


def test_inner_lines_carry_the_coupling_of_the_array(extracted):
    print("dummy wiring from the extracted kr_miller_4x4")
    found = wiring.load(EXTRACTED)
    inner, outer = found.kind("inner_blb"), found.kind("outer_bl")

    # about 1.0 fF a cell, 0.40 fF of it to the next column, against 0.74 fF in the lone cell (R19)
    assert 0.95 < inner.total_ff < 1.05
    assert 0.35 < inner.coupling_ff < 0.45
    assert outer.coupling_ff == 0
    assert 0.70 < found.lone_ff["BL"] < 0.80
    assert inner.total_ff > found.lone_ff["BLB"] * 1.2


# terminal capacitance

def test_terminal_takes_the_mean_over_the_swing():
    text = "terminal line_ff: 0.25\n" + "".join(
        f"terminal gate {level:g}: {value}\n" for level, value in zip(terminal.levels(3.3), (0.2, 0.4, 0.6, 0.6, 0.6)))
    found = terminal.parse(text, 3.3, 3.3)

    # trapezoid over four equal steps: (0.1 + 0.4 + 0.6 + 0.6 + 0.3) / 4
    assert found.gate_ff == pytest.approx(0.5)
    assert found.line_ff == pytest.approx(0.25)


def test_terminal_refuses_a_missing_level():
    text = "terminal line_ff: 0.25\nterminal gate 0: 0.2\n"
    with pytest.raises(SimulationError, match="no gate capacitance"):
        terminal.parse(text, 3.3, 3.3)


def test_terminal_refuses_a_garbled_line():
    with pytest.raises(SimulationError, match="not a number"):
        terminal.parse("terminal line_ff: nothing\n", 3.3, 3.3)
    with pytest.raises(SimulationError, match="unparsed"):
        terminal.parse("terminal line: 0.25\n", 3.3, 3.3)
    with pytest.raises(SimulationError, match="no bit-line terminal"):
        terminal.parse("", 3.3, 3.3)


def test_pass_gate_of_the_extracted_cell(extracted):
    gate = terminal.pass_gate(extracted)
    assert (gate.w, gate.l) == (0.42, 0.5)
    assert gate.line_area > gate.storage_area


@pytest.mark.parametrize("bias", [3.3, 0.0], ids=["read bias", "flip bias"])
def test_dummy_column_holds_to_the_extracted_16x16(specification, extracted, tmp_path, bias):
    print(f"dummy column of 16 against an AC run on the extracted 16x16, bit lines at {bias:g} V")
    where = place.corners(specification)[0]
    array_wiring = wiring.load(EXTRACTED)
    measured = terminal.measure(where, terminal.pass_gate(extracted), bias, tmp_path / "terminal")
    full = EXTRACTED / "kr_miller_16x16.spice"
    for line, kind in (("BL0", "outer_bl"), ("BLB7", "inner_blb")):
        found = column.extracted_ff(where, full, "kr_miller_16x16", line, bias, tmp_path / line)
        dummy = column.dummy_ff(array_wiring, measured, kind, 16)
        print(f"{line}: extracted {found:.3f} fF, dummy column {dummy:.3f} fF")
        assert dummy == pytest.approx(found, rel=COLUMN_TOLERANCE)


def test_column_refuses_a_garbled_output():
    with pytest.raises(SimulationError, match="no capacitance"):
        column.parse("", "BL0")
    with pytest.raises(SimulationError, match="expected bl0"):
        column.parse("column bl1: 20.0\n", "BL0")
    with pytest.raises(SimulationError, match="not a number"):
        column.parse("column bl0: x\n", "BL0")


# model generator

@pytest.mark.parametrize("rows, columns, says", [
    (0, 16, "at least 2 rows"), (1, 16, "at least 2 rows"), (16, 1, "at least 2 columns"),
    (4097, 16, "at most 4096 rows"), (16, 258, "at most 256 columns"), (16, 15, "even"),
    ("16", 16, "whole number"), (16, True, "whole number"),
])
def test_model_refuses_a_wrong_count(rows, columns, says):
    with pytest.raises(model.ModelError, match=says):
        model.netlist(rows, columns, made_up_wiring(), MADE_UP_TERMINAL, "test")


def test_model_takes_the_largest_counts():
    model.check(model.MAX_ROWS, model.MAX_COLUMNS)
    model.check(2, 2)


def test_model_puts_real_cells_at_the_four_corners():
    text = model.netlist(16, 16, made_up_wiring(), MADE_UP_TERMINAL, "test")
    cells = sorted(line.split()[0] for line in text.splitlines() if line.startswith("xr"))
    assert cells == ["xr0c0", "xr0c15", "xr15c0", "xr15c15"]
    assert all(line.split()[-1] == "kr_miller" for line in text.splitlines() if line.startswith("xr"))
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == model.ports(16, 16)


def test_model_column_adds_up_by_hand():
    print("capacitance on the far cell's inner line of a made-up 16x16, summed by hand")
    text = model.netlist(16, 16, made_up_wiring(), MADE_UP_TERMINAL, "test")

    # 14 dummies of 0.6 + 0.4 + 0.25 fF, two real cells trimmed by 1.0 less 0.8 fF
    assert capacitors(text, "BLB15") == pytest.approx(14 * 1.25 + 2 * 0.2)

    # the outer line has no neighbour: 14 dummies of 0.9 + 0.25 fF, trims of 0.9 less 0.7 fF
    assert capacitors(text, "BL15") == pytest.approx(14 * 1.15 + 2 * 0.2)


def test_model_couples_the_inner_line_to_its_neighbour():
    text = model.netlist(16, 16, made_up_wiring(), MADE_UP_TERMINAL, "test")
    coupling = [line for line in text.splitlines() if line.startswith("CBLB15_k")]
    assert len(coupling) == 14
    assert all(line.split()[2] == "BLB14_lumped" for line in coupling)
    assert not any(line.startswith("CBL15_k") for line in text.splitlines())


def test_two_by_two_model_is_four_real_cells():
    text = model.netlist(2, 2, made_up_wiring(), MADE_UP_TERMINAL, "test")
    assert len([line for line in text.splitlines() if line.startswith("xr")]) == 4
    assert "_lumped" not in text
    assert not re.search(r"^C\S+_t\d", text, re.M)

    # the two inner lines meet each other only through the real cells' trims
    assert "CBLB0_r0 BLB0_r0 BLB1_r0" in text


# read bench decks and their read-out

def render(specification, mode, side, rows=16, columns=16, **steps):
    where = place.corners(specification)[0]
    return bench.deck(mode, side, where, rows, columns, ["cells.spice"], 0.1, "test", **steps)


def test_full_deck_sets_every_cell_without_uic(specification):
    text = render(specification, "delay", "full")
    assert not cell.uses_uic(text)
    states = re.findall(r"^\.ic v\(xdut\.(xr\d+c\d+)_q\)=(\S+)", text, re.M)
    assert len(states) == 256

    # the far cell stores 1 and reads through its inner BLB15, whose neighbour holds 0 (R19, R21)
    assert dict(states)["xr15c15"] == "{vdd}"
    assert dict(states)["xr15c14"] == "0"


def test_read_deck_prints_at_half_the_locked_edge_and_steps_at_the_bench_step(specification):
    for side in ("full", "model"):
        text = render(specification, "delay", side)
        assert re.findall(r"^tran .*$", text, re.M) == [f"tran 50p 9n 0 {timestep.LARGEST_PS['reduced']}p"]


def test_flip_deck_steps_at_the_print_step(specification):
    text = render(specification, "flip", "model", rows=40, largest_ps=flip.LARGEST_PS)
    assert re.findall(r"^tran .*$", text, re.M) == ["tran 50p 9n 0 50p"]


def test_flip_deck_precharges_the_inner_line_to_zero(specification):
    text = render(specification, "flip", "model", rows=40)
    assert re.search(r"^Bprecharge_blb15 blb15 0 i = v\(enable\) \* \(v\(blb15\) - 0\)", text, re.M)
    assert re.search(r"^Bprecharge_bl15 bl15 0 i = v\(enable\) \* \(v\(bl15\) - v\(vdd\)\)", text, re.M)
    assert re.search(r"^\.ic v\(xdut\.xr39c15_q\)=0 ", text, re.M)
    assert not cell.uses_uic(text)


def read_out(word_line="3.05e-09", split="3.12e-09", far="3.2", start=None):
    cells = start or {f"xr{row}c{column}": (3.2 if (row + column) % 2 == 0 else -3.2)
                      for row in (0, 15) for column in (0, 15)}
    lines = ["reduced supply: 3.3"]
    lines += [f"reduced start {cell}: {value}" for cell, value in cells.items()]
    lines += [f"reduced after xr15c15: {far}", f"reduced delay: word line {word_line} split {split}"]
    return "\n".join(lines) + "\n"


def test_read_out_gives_the_delay():
    found = bench.parse(read_out(), "delay", "model", 16, 16)
    assert found.delay_ns == pytest.approx(0.07)


def test_read_out_refuses_a_cell_off_its_start():
    text = read_out(start={"xr0c0": 3.2, "xr0c15": -3.2, "xr15c0": -3.2, "xr15c15": 1.0})
    with pytest.raises(bench.BenchError, match="did not start"):
        bench.parse(text, "delay", "model", 16, 16)


def test_read_out_refuses_a_missing_cell():
    text = read_out(start={"xr0c0": 3.2, "xr0c15": -3.2, "xr15c0": -3.2})
    with pytest.raises(bench.BenchError, match="printed no start state"):
        bench.parse(text, "delay", "model", 16, 16)


def test_read_out_refuses_a_split_before_the_word_line():
    with pytest.raises(bench.BenchError, match="before the word line"):
        bench.parse(read_out(split="3.0e-09"), "delay", "model", 16, 16)


def test_read_out_refuses_a_read_that_flips():
    with pytest.raises(bench.BenchError, match="flipped"):
        bench.parse(read_out(far="-3.2"), "delay", "model", 16, 16)


def test_read_out_refuses_an_undecided_cell():
    flip_start = {f"xr{row}c{column}": (-3.2 if (row + column) % 2 == 0 else 3.2) for row in (0, 15) for column in (0, 15)}
    assert not bench.parse(read_out(far="-3.2", start=flip_start), "flip", "model", 16, 16).lines[-1].endswith("flipped")
    with pytest.raises(bench.BenchError, match="undecided"):
        bench.parse(read_out(far="0.1", start=flip_start), "flip", "model", 16, 16)


def test_read_out_refuses_garbled_lines():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.parse(read_out(split="never"), "delay", "model", 16, 16)
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.parse(read_out() + "reduced nothing\n", "delay", "model", 16, 16)
    with pytest.raises(bench.BenchError, match="no supply"):
        bench.parse("", "delay", "model", 16, 16)
    with pytest.raises(bench.BenchError, match="no bit-line delay"):
        bench.parse(read_out().replace("reduced delay", "other"), "delay", "model", 16, 16)


def test_delay_error_is_its_size_in_both_orders():
    slow = bench.Read(0.0770, 1, ())
    fast = bench.Read(0.0700, 1, ())
    assert bench.Comparison(fast, slow, MADE_UP_TERMINAL).error_pct == pytest.approx(10.0)
    assert bench.Comparison(slow, fast, MADE_UP_TERMINAL).error_pct == pytest.approx(100 * 0.007 / 0.077)


def test_report_ends_with_the_figure():
    found = bench.Comparison(bench.Read(0.0722, 1, ()), bench.Read(0.0700, 1, ()), MADE_UP_TERMINAL)
    assert bench.report(found)[-1] == "bl_delay_error_pct = 3.047"


def test_bench_refuses_an_extraction_older_than_its_layout(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "gds").mkdir(parents=True)
    for cell in (wiring.LONE, wiring.SOURCE):
        (tmp_path / "build" / "extracted" / f"{cell}.spice").write_text("* old\n")
    for cell in (wiring.LONE, wiring.SOURCE):
        layout = tmp_path / "build" / "gds" / f"{cell}.gds"
        layout.write_text("new")
        stamp = (tmp_path / "build" / "extracted" / f"{cell}.spice").stat().st_mtime
        os.utime(layout, (stamp + 10, stamp + 10))
    with pytest.raises(bench.BenchError, match="newer"):
        bench.fresh(tmp_path)


def test_bench_refuses_a_run_outside_signoff():
    with pytest.raises(place.PlaceError, match="SIGNOFF_CORNER"):
        place.from_signoff({})
