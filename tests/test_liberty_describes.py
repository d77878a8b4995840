"""check-liberty compares the parts of a Liberty file that say what the cell and
the corner are: each output's `function` with the levels the netlist shows, the
header's voltages and temperatures with the corner the decks run at, and refuses a
table index that does not increase (a timer would read each row at another point
than the one it was measured at).  These are the checker's own parts, on the
committed files and on copies edited just past each limit, without a deck; the
same faults on the cells' decks are in tests/test_check_liberty.py (case c-09).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from kudu_pulse.check import conditions, function
from kudu_pulse.check.library import LibertyError, read
from kudu_pulse.check.spice import CORNERS
from kudu_pulse.check.walk import Event, Seen, seen_events
from kudu_pulse.views.liberty import committed

HEADER = ("nom_voltage", "nom_temperature", "voltage", "temperature")


def edited(tmp: Path, corner: str, old: str, new: str, count: int = 1) -> Path:
    """The committed file with the first `count` occurrences of `old` written `new`."""
    text = committed(corner).read_text()
    assert text.count(old) >= count, old
    path = tmp / f"edited_{corner}.lib"
    path.write_text(text.replace(old, new, count))
    return path


def line_of(path: Path, text: str) -> int:
    whole = path.read_text()
    return whole[:whole.index(text)].count("\n") + 1


def failed(entries) -> list[str]:
    return [e.name for e in entries if not e.ok]


# ------------------------------------------------------------------ the header's corner

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_committed_headers_state_their_own_corner(corner):
    entries = conditions.judge(read(committed(corner)), CORNERS[corner])
    assert sorted(e.type for e in entries) == sorted(HEADER), [e.name for e in entries]
    assert not failed(entries), failed(entries)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_a_file_judged_at_the_other_corner_disagrees_in_every_header_entry(corner):
    other = "ss" if corner == "tt" else "tt"
    entries = conditions.judge(read(committed(corner)), CORNERS[other])
    assert len(failed(entries)) == len(HEADER) == len(entries), [e.name for e in entries]


def header_line(attribute: str, corner: str) -> str:
    """The committed header's line of one attribute (the library's or its operating conditions')."""
    value = CORNERS[corner].vdd if attribute.endswith("voltage") else CORNERS[corner].temp
    indent = "  " if attribute.startswith("nom_") else "    "
    return f"\n{indent}{attribute} : {value:g};"


@pytest.mark.parametrize("attribute", HEADER)
@pytest.mark.parametrize("step", [1 + 1e-7, 1 - 1e-7])
def test_each_header_value_just_past_the_corner_alone_disagrees(tmp_path, attribute, step):
    """One of the four written a part in ten million above or below: that one alone disagrees."""
    old = header_line(attribute, "tt")
    value = float(old.split(":")[1].strip(" ;"))
    path = edited(tmp_path, "tt", old, old.replace(f"{value:g};", f"{value * step:.10g};"))
    entries = conditions.judge(read(path), CORNERS["tt"])
    assert failed(entries) == [e.name for e in entries if e.type == attribute], failed(entries)
    line = line_of(path, old.replace(f"{value:g};", f"{value * step:.10g};").lstrip("\n"))
    assert [e.what for e in entries if not e.ok][0].endswith(f"line {line}")


def test_a_value_written_with_another_number_of_digits_agrees(tmp_path):
    path = edited(tmp_path, "tt", "\n  nom_voltage : 1.2;", "\n  nom_voltage : 1.200;")
    assert not failed(conditions.judge(read(path), CORNERS["tt"]))


def test_a_second_operating_conditions_group_is_judged_too(tmp_path):
    """The typical group kept and a second one of the slow corner beside it: only the second's disagree."""
    group = "  operating_conditions (slow) {\n    process : 1;\n    temperature : 125;\n    voltage : 1.2;\n  }\n"
    path = edited(tmp_path, "tt", "  default_operating_conditions", group + "  default_operating_conditions")
    entries = conditions.judge(read(path), CORNERS["tt"])
    assert failed(entries) == [e.name for e in entries if e.what.startswith("operating_conditions (slow)")
                               and e.type == "temperature"], failed(entries)
    assert len(entries) == len(HEADER) + 2


@pytest.mark.parametrize("attribute", HEADER)
def test_a_header_value_that_is_no_number_is_refused_by_line(tmp_path, attribute):
    old = header_line(attribute, "tt")
    path = edited(tmp_path, "tt", old, old.replace(";", "V;"))
    with pytest.raises(LibertyError) as e:
        read(path)
    assert f"line {line_of(path, old.replace(';', 'V;').lstrip(chr(10)))}," in str(e.value), str(e.value)


def test_a_header_without_a_voltage_is_refused(tmp_path):
    """No nom_voltage and no operating_conditions group (the group without its voltage is a part missing)."""
    text = committed("tt").read_text()
    head = re.sub(r"\n  operating_conditions \(.*?\n  \}|\n  default_operating_conditions : .*?;", "",
                  text[:text.index("  cell (")], flags=re.S)
    path = tmp_path / "no_voltage.lib"
    path.write_text(head.replace("\n  nom_voltage : 1.2;", "") + text[text.index("  cell ("):])
    with pytest.raises(LibertyError, match="neither operating_conditions nor nom_voltage"):
        read(path)
    path.write_text(text.replace("\n    voltage : 1.2;", ""))
    with pytest.raises(LibertyError, match="operating_conditions .*: no voltage"):
        read(path)


# ------------------------------------------------------------------ a table's index must increase

INDEXES = {
    # name: (the text edited, once: the first in the file, and what it becomes)
    "template index_1": ('    index_1 ("0.02, 0.08, 0.3, 0.9");\n    index_2',
                         '    index_1 ("0.02, 0.3, 0.08, 0.9");\n    index_2'),
    "template index_2": ('index_2 ("0.001, 0.005, 0.015, 0.02");', 'index_2 ("0.001, 0.015, 0.005, 0.02");'),
    "equal neighbours": ('          index_1 ("0.02, 0.08, 0.3, 0.9");\n          index_2',
                         '          index_1 ("0.02, 0.08, 0.08, 0.9");\n          index_2'),
    "last falls": ('          index_2 ("0.001, 0.005, 0.015, 0.02");',
                   '          index_2 ("0.001, 0.005, 0.015, 0.0149");'),
    "power table": ('        fall_power (kp_passive) {\n          index_1 ("0.02, 0.08, 0.3, 0.9");',
                    '        fall_power (kp_passive) {\n          index_1 ("0.9, 0.3, 0.08, 0.02");'),
    "constraint table": ('          index_1 ("0.02, 0.08");\n          values',
                         '          index_1 ("0.08, 0.02");\n          values'),
}


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", INDEXES)
def test_an_index_that_does_not_increase_is_refused_by_line(tmp_path, corner, name):
    old, new = INDEXES[name]
    path = edited(tmp_path, corner, old, new)
    with pytest.raises(LibertyError) as e:
        read(path)
    (changed,) = set(new.splitlines()) - set(old.splitlines())
    where = line_of(path, changed)
    assert re.search(rf"line {where}, .*index_\d does not increase", str(e.value)), str(e.value)
    assert str(e.value).count("does not increase") == 1, str(e.value)


def test_an_index_just_above_its_neighbour_is_read(tmp_path):
    """The other side of the limit: a point a hair past the one before it is an increasing index."""
    path = edited(tmp_path, "tt", '          index_1 ("0.02, 0.08, 0.3, 0.9");\n          index_2',
                  '          index_1 ("0.02, 0.08, 0.0800001, 0.9");\n          index_2')
    assert read(path).cells


# ------------------------------------------------------------------ an output's function

def seen(t: float, change, before: dict, after: dict) -> Seen:
    return Seen(Event(t, tuple(change)), {}, before, after, 0.0, {})


def cell(name: str):
    return read(committed("tt")).cells[name]


def buffer_run(y_after_rise: int | None) -> list[Seen]:
    """kp_pdly's A raised and lowered; Y as a buffer gives it, but `y_after_rise` after the rise."""
    return [seen(1e-9, [("A", 1)], {"Y": 0}, {"Y": y_after_rise}),
            seen(2e-9, [("A", 0)], {"Y": y_after_rise}, {"Y": 0})]


def test_a_buffer_s_levels_agree_with_its_function():
    entries = function.judge(cell("kp_pdly"), [buffer_run(1)])
    assert [(e.what, e.ok, e.simulated) for e in entries] == [("Y", True, "4 of 4 levels as it gives")]


@pytest.mark.parametrize("level", [0, None])
def test_one_level_other_than_the_function_gives_disagrees(level):
    """Y low, or between the rails, after A rose: the function is named with the move."""
    (entry,) = function.judge(cell("kp_pdly"), [buffer_run(1), buffer_run(level)])
    assert not entry.ok and "after A rise at 1 ns" in entry.note, entry


def test_a_function_no_level_shows_disagrees():
    """Y between the rails throughout, or no tour to follow: nothing agrees, so the function disagrees."""
    run = [seen(1e-9, [("A", 1)], {"Y": None}, {"Y": None})]
    (entry,) = function.judge(cell("kp_pdly"), [run])
    assert not entry.ok and entry.simulated == "0 of 2 levels as it gives", entry
    (entry,) = function.judge(cell("kp_pdly"), [])
    assert not entry.ok and entry.note.startswith("the simulation shows no level"), entry


def counter_run(co_after_ci_rise: int) -> list[Seen]:
    """kp_cntbit from power-up (RN low clears it): RN up, clock up (Q rises: CI is high from its
    second move), CI up, with CO after that last move as given."""
    return [seen(1e-9, [("RN", 1)], {"Q": 0, "CO": 0}, {"Q": 0, "CO": 0}),
            seen(2e-9, [("CI", 1)], {"Q": 0, "CO": 0}, {"Q": 0, "CO": 0}),
            seen(3e-9, [("CLK", 1)], {"Q": 0, "CO": 0}, {"Q": 1, "CO": 1}),
            seen(4e-9, [("CI", 0)], {"Q": 1, "CO": 1}, {"Q": 1, "CO": 0}),
            seen(5e-9, [("CI", 1)], {"Q": 1, "CO": 0}, {"Q": 1, "CO": co_after_ci_rise})]


def test_only_the_output_whose_level_differs_disagrees():
    entries = {e.what: e for e in function.judge(cell("kp_cntbit"), [counter_run(1)])}
    assert entries["Q"].ok and entries["CO"].ok, entries
    entries = {e.what: e for e in function.judge(cell("kp_cntbit"), [counter_run(0)])}
    assert entries["Q"].ok and not entries["CO"].ok, entries
    assert "after CI rise at 5 ns" in entries["CO"].note


def divider_run(start: int) -> list[Seen]:
    """kp_tspc_div2_x1 (no reset: power-up leaves its state unknown) clocked twice from state `start`."""
    q = [start, 1 - start, 1 - start, start]
    return [seen(1e-9, [("CLK", 1)], {"Q": q[0], "QB": 1 - q[0]}, {"Q": q[1], "QB": 1 - q[1]}),
            seen(2e-9, [("CLK", 0)], {"Q": q[1], "QB": 1 - q[1]}, {"Q": q[2], "QB": 1 - q[2]}),
            seen(3e-9, [("CLK", 1)], {"Q": q[2], "QB": 1 - q[2]}, {"Q": q[3], "QB": 1 - q[3]})]


@pytest.mark.parametrize("powered_up", [[0, 1], [1, 0]])
def test_an_unknown_power_up_state_is_followed_from_the_value_each_tour_shows(powered_up):
    """Two tours powering up in opposite states, in both orders: each is followed from its own."""
    entries = function.judge(cell("kp_tspc_div2_x1"), [divider_run(s) for s in powered_up])
    assert all(e.ok for e in entries) and len(entries) == 2, entries


def test_outputs_that_never_differ_cannot_both_follow_one_state():
    """Q and QB at the same level: from either start one of them disagrees throughout."""
    run = divider_run(0)
    for s in run:
        s.before["QB"], s.after["QB"] = s.before["Q"], s.after["Q"]
    entries = function.judge(cell("kp_tspc_div2_x1"), [run])
    assert sum(not e.ok for e in entries) == 1, entries


# ------------------------------------------------------------------ the level at the end of a tour

def test_the_level_after_an_event_is_the_next_one_s_before_and_the_last_its_own():
    vdd = CORNERS["tt"].vdd
    meas = {"e0_0_y_pre": 0.0, "e0_1_y_pre": vdd, "e0_1_y_post": 0.01,
            **{f"e0_{i}_{k}": 0.0 for i in (0, 1) for k in ("q", "ql", "qin_a")}}
    events = [Event(1e-9, (("A", 1),)), Event(2e-9, (("A", 0),))]
    first, last = seen_events(meas, 0, cell("kp_pdly"), events, vdd, 5e-15, 80e-12)
    assert (first.before["Y"], first.after["Y"], last.before["Y"], last.after["Y"]) == (0, 1, 1, 0)
    del meas["e0_1_y_post"]
    assert seen_events(meas, 0, cell("kp_pdly"), events, vdd, 5e-15, 80e-12)[1].after["Y"] is None


def latch_run(q_at_power_up: int | None) -> list[Seen]:
    """kp_plat_x1 from power-up (its state unknown) written 1 by a pulse on P with D high, then 0."""
    up = {"Q": q_at_power_up, "QB": q_at_power_up}
    return [seen(1e-9, [("D", 1)], up, up),
            seen(2e-9, [("P", 1)], up, {"Q": 1, "QB": 0}),
            seen(3e-9, [("P", 0)], {"Q": 1, "QB": 0}, {"Q": 1, "QB": 0}),
            seen(4e-9, [("D", 0), ("DB", 1)], {"Q": 1, "QB": 0}, {"Q": 1, "QB": 0}),
            seen(5e-9, [("P", 1)], {"Q": 1, "QB": 0}, {"Q": 0, "QB": 1})]


@pytest.mark.parametrize("q_at_power_up", [None, 1, 0])
def test_a_latch_is_judged_from_its_first_write(q_at_power_up):
    """Before the first write the file gives no level (the netlist may sit between the rails or
    with both outputs high); from it on, every one."""
    entries = function.judge(cell("kp_plat_x1"), [latch_run(q_at_power_up)])
    assert [(e.what, e.ok, e.simulated) for e in entries] == [("Q", True, "7 of 7 levels as it gives"),
                                                              ("QB", True, "7 of 7 levels as it gives")]


def test_a_latch_level_after_its_first_write_other_than_given_disagrees():
    run = latch_run(None)
    run[2].before["QB"] = 1
    entries = {e.what: e for e in function.judge(cell("kp_plat_x1"), [run])}
    assert entries["Q"].ok and not entries["QB"].ok and "before P fall at 3 ns" in entries["QB"].note, entries
