# ----------------------------------------------------------------------------
# test_column_runs.py     the column's own corners and its second ways
# ----------------------------------------------------------------------------
import os
import re
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

import listed
from project import BUILD, ROOT, load_script

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                     # noqa: E402
from waves import Waves          # noqa: E402

bench = load_script(ROOT / "benches" / "column" / "bench.py", "column_bench_runs")

NETLIST = BUILD / "extracted" / "pgen_1.spice"
BITS    = BUILD / "extracted" / "plsdff_1.spice"
FOLDER  = BUILD / "benches" / "column"
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PS      = 1e-12
CORES   = len(os.sched_getaffinity(0))

# Own limits of the second ways
HAND_ENERGY = 514.0e-15   # J, pgen_1's switched capacitance at full oxide, the datasheet's hand figure
EDGE        = 30 * PS     # CK, rail to rail
LOAD_PF     = 0.005       # 5 fF on each Q
LEAD        = 40 * PS     # D of the measured run, before CK


def column(corner: str, slots):
    assert NETLIST.is_file() and BITS.is_file(), "the extracted netlists are missing; run make extracted"
    setting = spice.own(corner, NETLIST, FOLDER / corner, CORES)
    chosen = bench.load_column(setting, BITS, ROOT / "lef")
    chosen.slots = slots
    return chosen


# ============================================================================
# Second ways at tt, on decks of their own
# ============================================================================

# All eight D rise LEAD before CK in a trial deck, with ngspice's own
# measures on the same run
def measured_run(chosen):
    clock = bench.column_trial_clock()
    plan = chosen.column_plan(clock)
    rise = clock.rise(0)
    for bit in bench.BITS:
        plan.bit(bit, bench.data_points(0, [(rise - LEAD, 1)], chosen.vdd))
        plan.store(bit, 0)
    start, stop = clock.window(0)
    for bit in bench.BITS:
        plan.lines += [f".meas tran peak_{bit} MAX v(p_{bit}) FROM={start:g} TO={stop:g}",
                       f".meas tran prise_{bit} WHEN v(p_{bit})='vdd/2' RISE=1 FROM={start:g}",
                       f".meas tran pfall_{bit} WHEN v(p_{bit})='vdd/2' FALL=1 FROM={start:g}",
                       f".meas tran pbfall_{bit} WHEN v(pb_{bit})='vdd/2' FALL=1 FROM={start:g}",
                       f".meas tran pbrise_{bit} WHEN v(pb_{bit})='vdd/2' RISE=1 FROM={start:g}",
                       f".meas tran dq_{bit} TRIG v(d_{bit}) VAL='vdd/2' RISE=1 TARG v(q_{bit}) VAL='vdd/2' RISE=1",
                       f".meas tran ckq_{bit} TRIG v(ck) VAL='vdd/2' RISE=1 TARG v(q_{bit}) VAL='vdd/2' RISE=1"]
    plan.lines.append(f".meas tran drawn INTEG i(vgen) FROM={start:g} TO={stop:g}")
    text = spice.deck(chosen.setting, "column with measures", plan.text(), (chosen.bit_netlist,))
    folder = spice.execute(chosen.setting, "measured", text)
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", (folder / "ngspice.log").read_text(), re.M):
        found[match[1].lower()] = float(match[2])
    return found, bench.Reading(Waves.read(folder / "waves.txt"), chosen.vdd, clock)


# The same point after a first CK cycle that stores the old value, in place
# of the trial deck's .ic
def stored_run(chosen):
    clock = bench.trial_clock()
    plan = chosen.column_plan(clock)
    for bit in bench.BITS:
        plan.bit(bit, bench.data_points(0, [(clock.rise(1) - LEAD, 1)], chosen.vdd))
    return chosen.run("stored", plan)


# One kit flop on the 30 ps edge with 5 fF, the stimulus of the kit's decks
def kit_run(chosen):
    clock = bench.trial_clock()
    plan = chosen.kit_plan(clock)
    plan.kit_flop("k1", bench.data_points(0, [(clock.window(1)[0], 1)], chosen.vdd))
    return chosen.run("kit_liberty", plan, kit=True)


@pytest.fixture(scope="module")
def typical():
    chosen = column("typ_1p20V_25C", threading.BoundedSemaphore(CORES))
    with ThreadPoolExecutor(max_workers=3) as pool:
        measured = pool.submit(measured_run, chosen)
        stored = pool.submit(stored_run, chosen)
        kit = pool.submit(kit_run, chosen)
        return chosen, measured.result(), kit.result(), stored.result()


@pytest.mark.parametrize("bit", bench.BITS)
def test_peak_and_overlap_by_meas(typical, bit):
    _, (found, reading), _, _ = typical
    assert found[f"peak_{bit}"] == pytest.approx(reading.peak(f"v(p_{bit})", 0), abs=0.002)
    same_side = abs(found[f"pbfall_{bit}"] - found[f"prise_{bit}"]) + abs(found[f"pbrise_{bit}"] - found[f"pfall_{bit}"])
    assert same_side == pytest.approx(reading.same_side(bit, 0), abs=1 * PS)


# A trial's D to Q is that of its slowest bit.
def test_d_to_q_and_ck_to_q_by_meas(typical):
    chosen, (found, reading), _, _ = typical
    for bit in bench.BITS:
        assert found[f"ckq_{bit}"] == pytest.approx(reading.ck_to_q(bit, 0, 1), abs=0.5 * PS)
    chosen.dq_trials[1].clear()
    chosen.record_dq(1, LEAD, reading)
    assert chosen.dq_trials[1][LEAD] == pytest.approx(max(found[f"dq_{bit}"] for bit in bench.BITS), abs=0.5 * PS)


def table(text: str, cell: str, kind: str) -> tuple:
    pin = bench.group(bench.group(text, rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", cell), r"\bpin\s*\(\s*\"?Q\"?\s*\)", "Q")
    for match in re.finditer(r"\btiming\s*\(\s*\)", pin):
        arc = bench.group(pin[match.start():], r"\btiming\s*\(\s*\)", "timing")
        if re.search(r'related_pin\s*:\s*"CLK"', arc) and "rising_edge" in arc:
            body = bench.group(arc, rf"\b{kind}\s*\([^)]*\)", kind)
            rows = [[float(value) for value in row.split(",")]
                    for row in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", body, re.S)[1])]
            first = [float(value) for value in re.search(r'index_1\s*\(\s*"([^"]*)"', body)[1].split(",")]
            second = [float(value) for value in re.search(r'index_2\s*\(\s*"([^"]*)"', body)[1].split(",")]
            return first, second, rows
    raise AssertionError(f"{cell} has no rising-edge arc from CLK to Q")


# A 30 ps ramp from rail to rail is 18 ps from 20% to 80%, nearest the
# Liberty's 18.6 ps; the Liberty's nearest load is 1 fF against the bench's 5.
def test_kit_ck_to_q_beside_its_liberty(typical, kit):
    _, _, reading, _ = typical
    transitions, loads, values = table((kit / LIBERTY).read_text(), "sg13g2_sdfrbp_1", "cell_rise")
    row = min(range(len(transitions)), key=lambda index: abs(transitions[index] - 0.6 * EDGE * 1e9))
    column_index = min(range(len(loads)), key=lambda index: abs(loads[index] - LOAD_PF))
    assert (transitions[row], loads[column_index]) == (0.0186, 0.001)
    assert reading.ck_to_q("k1", 1, 1) == pytest.approx(values[row][column_index] * 1e-9, rel=0.10)


# A trial deck's .ic gives the same CK to Q and peak of P as a first cycle
# that stores the old value, within a tenth of the search's resolution.
def test_stored_value_by_ic_matches_a_stored_cycle(typical):
    _, (_, reading), _, stored = typical
    for bit in bench.BITS:
        assert reading.ck_to_q(bit, 0, 1) == pytest.approx(stored.ck_to_q(bit, 1, 1), abs=0.1 * bench.RESOLUTION)
        assert reading.peak(f"v(p_{bit})", 0) == pytest.approx(stored.peak(f"v(p_{bit})", 1), abs=0.002)


# The hand figure counts every gate at its full oxide capacitance, so the
# run, with all eight bits writing 1, must lie under it and within a factor of two.
def test_generator_energy_under_the_hand_estimate(typical):
    chosen, (found, reading), _, _ = typical
    start, stop = reading.clock.window(0)
    energy = reading.charge("vgen", start, min(stop, reading.waves.end)) * chosen.vdd
    assert energy == pytest.approx(-found["drawn"] * chosen.vdd, rel=1e-3)
    assert 0.5 * HAND_ENERGY < energy < HAND_ENERGY


# ============================================================================
# The column's rows at the skew corners and ff
# ============================================================================

def spec_bound(name: str) -> dict:
    with open(ROOT / "signoff" / "ombre.toml", "rb") as file:
        rows = [row for row in tomllib.load(file)["spec"] if row["name"] == name]
    assert len(rows) == 1, f"signoff/ombre.toml has {len(rows)} spec rows named {name}"
    return rows[0]


OWN_CORNERS = ("sf_1p20V_25C", "fs_1p20V_25C", "sf_1p08V_125C", "fs_1p08V_125C", "fast_1p32V_m40C")

# Misses of the first column, listed in signoff/pending under plan:row:column/own_corners
MISSED = {corner: "the first column misses the pulse rows here, as signoff/pending lists" for corner in OWN_CORNERS}


# The rows that a corner's runs give, as the bench prints them
def rows_of(runs: tuple) -> dict:
    return {"column_p_peak":  min(item.p_peak for item in runs),
            "column_overlap": max(item.overlap for item in runs),
            "column_write":   min(item.write for item in runs),
            "column_capture": float(min(item.capture for item in runs))}


# The setup searches of each corner, then both pattern runs at that setup,
# every corner side by side on the machine's cores
@pytest.fixture(scope="module")
def corners():
    slots = threading.BoundedSemaphore(CORES)
    columns = {corner: column(corner, slots) for corner in OWN_CORNERS}

    def one(corner):
        chosen = columns[corner]
        with ThreadPoolExecutor(max_workers=2) as pool:
            searched = {new: pool.submit(chosen.search, "setup", new, "column") for new in (1, 0)}
            setup = {new: future.result()["value"] for new, future in searched.items()}
            runs = [pool.submit(chosen.patterns, slow, setup) for slow in (False, True)]
            return setup, tuple(future.result() for future in runs)

    with ThreadPoolExecutor(max_workers=len(OWN_CORNERS)) as pool:
        found = dict(zip(OWN_CORNERS, pool.map(one, OWN_CORNERS)))
    lines = []
    for corner, (setup, (fast, slow)) in found.items():
        for tag, item in (("fast", fast), ("slow", slow)):
            lines.append(f"{corner} {tag}: setup {setup[1] * 1e12:.1f} {setup[0] * 1e12:.1f} ps, "
                         f"p_peak {item.p_peak:.4f} overlap {item.overlap:.4f} write {item.write:.4f} "
                         f"capture {item.capture}, late p_peak {item.late_p_peak:.4f} overlap {item.late_overlap:.4f} "
                         f"write {item.late_write:.4f} capture {item.late_capture}")
    (FOLDER / "own_corners.txt").write_text("\n".join(lines) + "\n")
    return {corner: rows_of(runs) for corner, (_, runs) in found.items()}


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=pytest.mark.xfail(strict=True, reason=MISSED[corner]))
                                    if corner in MISSED else corner for corner in OWN_CORNERS])
def test_column_rows_at_own_corner(corners, corner):
    found = corners[corner]
    assert found["column_p_peak"] >= spec_bound("column_p_peak")["min"]
    assert found["column_overlap"] <= spec_bound("column_overlap")["max"]
    assert found["column_write"] >= spec_bound("column_write")["min"]
    assert found["column_capture"] >= spec_bound("column_capture")["min"]


# A listed miss may not fall behind its recorded figure.
def test_own_corners_hold_their_record(corners):
    found = {(corner, row): value for corner, rows in corners.items() for row, value in rows.items()}
    _, recorded = listed.load_record()
    missing = sorted(set(found) - set(recorded))
    assert not missing, f"not recorded: {missing}"
    lines = listed.regressions(found, OWN_CORNERS, listed.load_record(), listed.senses())
    assert not lines, "\n".join(lines)
