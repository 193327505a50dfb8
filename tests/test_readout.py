"""Read-out of the array benches: start state, bits read wrong and the write time"""

from pathlib import Path

import pytest

from kosmorad.benches import readout, sequence
from kosmorad.benches.readout import ReadoutError

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 3.3
SPLIT_V = 2.3


def pattern_text(reads=None, start=None, stored=None, supply=SUPPLY):
    """A read-out of the pattern bench as its deck prints it, every bit right unless changed"""
    plan = sequence.pattern_sequence(ACCEPTANCE)
    lines = [f"pattern supply: {supply}"]
    grid = start or plan.start
    for row in range(sequence.SIZE):
        values = " ".join(f"{SUPPLY if bit else -SUPPLY}" for bit in grid[row])
        lines.append(f"pattern start row {row}: {values}")
    read_cycles = [cycle for cycle in plan.cycles if cycle.kind == "read"]
    for index, cycle in enumerate(read_cycles):
        splits = [SPLIT_V if bit else -SPLIT_V for bit in cycle.bits]
        for (read, column), value in (reads or {}).items():
            if read == index:
                splits[column] = value
        lines.append(f"pattern read {index} row {cycle.row}: " + " ".join(f"{value:g}" for value in splits))
    for index, (_, bits) in enumerate(sequence.PATTERNS):
        for row in range(sequence.SIZE):
            values = [SUPPLY if bit else -SUPPLY for bit in bits[row]]
            for (end, at_row, column), value in (stored or {}).items():
                if (end, at_row) == (index, row):
                    values[column] = value
            lines.append(f"pattern stored {index} row {row}: " + " ".join(f"{value:g}" for value in values))
    return "\n".join(["Circuit: pattern bench", *lines, "q_r0c0 = 3.3e+00"]) + "\n"


def write_time_text(flips=(0.5, 0.6), befores=(-3.29, 3.29), afters=(3.3, -3.3)):
    plan = sequence.write_time_sequence(ACCEPTANCE)
    lines = [f"write_time supply: {SUPPLY}"]
    for row in range(sequence.SIZE):
        lines.append(f"write_time start row {row}: " + " ".join(f"{SUPPLY if bit else -SUPPLY}" for bit in plan.start[row]))
    timed = [cycle for cycle in plan.cycles if cycle.timed]
    for index, (cycle, flip, before, after) in enumerate(zip(timed, flips, befores, afters)):
        lines.append(f"write_time write {index} to {cycle.bits[sequence.FAR_COLUMN]}: before {before} after {after} flip {flip}")
    return "\n".join(lines) + "\n"


class Acceptance:
    pattern_cycle_ns = 10
    pattern_cycles_per_pattern = 16
    word_line_edge_ps = 100


ACCEPTANCE = Acceptance()
PATTERN = sequence.pattern_sequence(ACCEPTANCE)
WRITE_TIME = sequence.write_time_sequence(ACCEPTANCE)


def figure(lines, name):
    found = [line for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1 and lines[-1] == found[0]
    return float(found[0].split("=")[1])


# pattern bench

def test_a_clean_read_out_has_no_bit_error():
    lines = readout.pattern(readout.parse(pattern_text(), "pattern"), PATTERN)
    print("\n".join(lines))
    assert figure(lines, "bit_errors") == 0
    assert "least split 2300.0 mV" in " ".join(lines)


def test_a_known_count_of_wrong_bits_is_counted():
    bits = [cycle.bits for cycle in PATTERN.cycles if cycle.kind == "read"]
    reads = {(read, column): -SPLIT_V if bits[read][column] else SPLIT_V for read, column in ((2, 0), (5, 3), (11, 7))}
    lines = readout.pattern(readout.parse(pattern_text(reads), "pattern"), PATTERN)
    assert figure(lines, "bit_errors") == 3


@pytest.mark.parametrize("read", [0, 15], ids=["first", "last"])
def test_a_bit_wrong_in_the_first_or_last_read_counts(read):
    cycles = [cycle for cycle in PATTERN.cycles if cycle.kind == "read"]
    bit = cycles[read].bits[4]
    lines = readout.pattern(readout.parse(pattern_text({(read, 4): -SPLIT_V if bit else SPLIT_V}), "pattern"),
                            PATTERN)
    assert figure(lines, "bit_errors") == 1
    assert any(f"read {read} row {cycles[read].row} column 4" in line for line in lines)


@pytest.mark.parametrize("split_mv, errors", [(199, 1), (201, 0)])
def test_a_split_under_the_threshold_reads_wrong(split_mv, errors):
    cycles = [cycle for cycle in PATTERN.cycles if cycle.kind == "read"]
    sign = 1 if cycles[6].bits[1] else -1
    text = pattern_text({(6, 1): sign * split_mv / 1000})
    assert figure(readout.pattern(readout.parse(text, "pattern"), PATTERN), "bit_errors") == errors


def test_the_second_reading_counts_the_stored_bits():
    text = pattern_text(stored={(1, 3, 6): 0.2})
    result = readout.count(readout.parse(text, "pattern"), PATTERN)
    assert (result.errors, result.stored_errors) == (0, 1)


def test_a_cell_off_its_start_state_gives_no_figure():
    start = [list(row) for row in PATTERN.start]
    start[4][4] = 1 - start[4][4]
    with pytest.raises(ReadoutError, match="1 cells did not start in the inverse checkerboard"):
        readout.pattern(readout.parse(pattern_text(start=start), "pattern"), PATTERN)


def test_a_missing_read_fails():
    text = "\n".join(line for line in pattern_text().splitlines() if not line.startswith("pattern read 9 "))
    with pytest.raises(ReadoutError, match="no read 9 row 1"):
        readout.pattern(readout.parse(text, "pattern"), PATTERN)


@pytest.mark.parametrize("change", [
    ("pattern read 3 row 3: 2.3", "pattern read 3 row 3: 2.3x"),
    ("pattern read 3 row 3: 2.3", "pattern read 3 row 3: nan"),
    ("pattern read 3 row 3: 2.3 ", "pattern read 3 row 3: "),
    ("pattern supply: 3.3", "pattern supply 3.3"),
], ids=["not a number", "nan", "a value short", "garbled supply"])
def test_a_garbled_read_out_fails(change):
    text = pattern_text()
    assert change[0] in text
    with pytest.raises(ReadoutError):
        readout.pattern(readout.parse(text.replace(change[0], change[1], 1), "pattern"), PATTERN)


def test_a_read_out_without_lines_of_the_bench_fails():
    with pytest.raises(ReadoutError, match="printed nothing of its own"):
        readout.parse("Circuit: pattern bench\nError: no such vector\n", "pattern")


def test_a_missing_log_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert readout.main(["pattern", str(tmp_path)]) == 1
    assert "run log not found" in capsys.readouterr().err


def test_the_post_script_prints_the_figure_last(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    (tmp_path / readout.LOG).write_text(pattern_text())
    assert readout.main(["pattern", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "bit_errors = 0"


# write_time bench

@pytest.mark.parametrize("flips", [(0.5, 0.6), (0.6, 0.5)], ids=["later second", "later first"])
def test_the_write_time_is_the_slower_of_the_two_writes(flips):
    lines = readout.write_time(readout.parse(write_time_text(flips), "write_time"), WRITE_TIME)
    print("\n".join(lines))
    assert figure(lines, "flip_ns") == 0.6


def test_a_far_cell_that_did_not_start_opposite_gives_no_figure():
    with pytest.raises(ReadoutError, match="did not start write 0 opposite"):
        readout.write_time(readout.parse(write_time_text(befores=(3.29, 3.29)), "write_time"), WRITE_TIME)


def test_a_far_cell_half_way_before_the_write_gives_no_figure():
    with pytest.raises(ReadoutError, match="did not start write 1 opposite"):
        readout.write_time(readout.parse(write_time_text(befores=(-3.29, 2.6)), "write_time"), WRITE_TIME)


def test_a_write_that_left_the_far_cell_unflipped_gives_no_figure():
    with pytest.raises(ReadoutError, match="left the far cell"):
        readout.write_time(readout.parse(write_time_text(afters=(3.3, 3.3)), "write_time"), WRITE_TIME)


def test_a_missing_timed_write_fails():
    text = "\n".join(line for line in write_time_text().splitlines() if "write 1 to" not in line)
    with pytest.raises(ReadoutError, match="no line on timed write 1"):
        readout.write_time(readout.parse(text, "write_time"), WRITE_TIME)


def test_an_array_start_state_needs_every_row():
    text = "\n".join(line for line in write_time_text().splitlines() if "start row 7" not in line)
    with pytest.raises(ReadoutError, match="no start row 7"):
        readout.write_time(readout.parse(text, "write_time"), WRITE_TIME)
