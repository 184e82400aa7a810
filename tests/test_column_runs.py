# ----------------------------------------------------------------------------
# test_column_runs.py     second ways of the column's figures, and its corners
# ----------------------------------------------------------------------------
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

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

# Own limits of the second ways
HAND_ENERGY = 514.0e-15   # J, pgen_1's switched capacitance at full oxide, the datasheet's hand figure
EDGE        = 30 * PS     # CK, rail to rail
LOAD_PF     = 0.005       # 5 fF on each Q


def column(corner: str, workers: int = 2):
    assert NETLIST.is_file() and BITS.is_file(), "the extracted netlists are missing; run make extracted"
    setting = spice.own(corner, NETLIST, FOLDER / corner, workers)
    return bench.load_column(setting, BITS, ROOT / "lef")


# The pattern and energy runs of the bench at tt, and one short run with
# ngspice's own measures on the far bits
@pytest.fixture(scope="module")
def typical():
    chosen = column("typ_1p20V_25C", workers=3)
    with ThreadPoolExecutor(max_workers=3) as pool:
        patterns = pool.submit(chosen.patterns, False)
        energy = pool.submit(chosen.energy)
        measured = pool.submit(measured_run, chosen)
        return chosen, patterns.result(), energy.result(), measured.result()


# ============================================================================
# P's peak and the overlap by .meas on the same run
# ============================================================================

def measured_run(chosen):
    clock = bench.Clock(cycles=2)
    plan = bench.Plan(chosen.vdd, clock, chosen.spine)
    for index, (bit, kit) in enumerate(zip(bench.BITS, bench.KITS)):
        values = [0, 1]
        plan.bit(bit, bench.cycle_points(clock, values, chosen.vdd))
        plan.kit_flop(kit, bench.cycle_points(clock, values, chosen.vdd))
    start, stop = clock.window(1)
    for bit in ("u4", "d4", "u1"):
        plan.lines += [f".meas tran peak_{bit} MAX v(p_{bit}) FROM={start:g} TO={stop:g}",
                       f".meas tran prise_{bit} WHEN v(p_{bit})='vdd/2' RISE=1 FROM={start:g}",
                       f".meas tran pfall_{bit} WHEN v(p_{bit})='vdd/2' FALL=1 FROM={start:g}",
                       f".meas tran pbfall_{bit} WHEN v(pb_{bit})='vdd/2' FALL=1 FROM={start:g}",
                       f".meas tran pbrise_{bit} WHEN v(pb_{bit})='vdd/2' RISE=1 FROM={start:g}"]
    text = spice.deck(chosen.setting, "column with measures", plan.text(), (chosen.bit_netlist, chosen.kit_netlist))
    folder = spice.execute(chosen.setting, "measured", text)
    log = (folder / "ngspice.log").read_text()
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        found[match[1].lower()] = float(match[2])
    reading = bench.Reading(Waves.read(folder / "waves.txt"), chosen.vdd, clock)
    return found, reading


@pytest.mark.parametrize("bit", ["u4", "d4", "u1"])
def test_peak_and_overlap_by_meas(typical, bit):
    _, _, _, (found, reading) = typical
    assert found[f"peak_{bit}"] == pytest.approx(reading.peak(f"v(p_{bit})", 1), abs=0.002)
    same_side = abs(found[f"pbfall_{bit}"] - found[f"prise_{bit}"]) + abs(found[f"pbrise_{bit}"] - found[f"pfall_{bit}"])
    assert same_side == pytest.approx(reading.same_side(bit, 1), abs=1 * PS)


# ============================================================================
# sg13g2_sdfrbp_1 beside the kit's Liberty
# ============================================================================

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
@pytest.mark.parametrize("kind, edge", [("cell_rise", "rise"), ("cell_fall", "fall")])
def test_kit_ck_to_q_beside_its_liberty(typical, kit, kind, edge):
    _, (found, _), _, _ = typical
    transitions, loads, values = table((kit / LIBERTY).read_text(), "sg13g2_sdfrbp_1", kind)
    row = min(range(len(transitions)), key=lambda index: abs(transitions[index] - 0.6 * EDGE * 1e9))
    column_index = min(range(len(loads)), key=lambda index: abs(loads[index] - LOAD_PF))
    assert (transitions[row], loads[column_index]) == (0.0186, 0.001)
    assert found.kit_ck_to_q[edge] == pytest.approx(values[row][column_index] * 1e-9, rel=0.10)


# ============================================================================
# Energy of pgen_1 beside the hand estimate
# ============================================================================

# The hand figure counts every gate at its full oxide capacitance, so the run
# must lie under it and within a factor of two.
def test_generator_energy_under_the_hand_estimate(typical):
    _, _, energy, _ = typical
    assert 0.5 * HAND_ENERGY < energy["generator_energy"] < HAND_ENERGY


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


# Both CK edges at every corner, side by side on the machine's cores
@pytest.fixture(scope="module")
def corners():
    workers = max(1, min(len(OWN_CORNERS) * 2, len(os.sched_getaffinity(0))))
    columns = {corner: column(corner, workers=1) for corner in OWN_CORNERS}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {(corner, slow): pool.submit(columns[corner].patterns, slow) for corner in OWN_CORNERS for slow in (False, True)}
        found = {key: future.result()[0] for key, future in runs.items()}
    lines = []
    for (corner, slow), item in sorted(found.items()):
        lines.append(f"{corner} {'slow' if slow else 'fast'}: p_peak {item.p_peak:.3f} overlap {item.overlap:.3f} "
                     f"write {item.write:.3f} capture {item.capture}")
    (FOLDER / "own_corners.txt").write_text("\n".join(lines) + "\n")
    return found


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=pytest.mark.xfail(strict=True, reason=MISSED[corner]))
                                    if corner in MISSED else corner for corner in OWN_CORNERS])
def test_column_rows_at_own_corner(corners, corner):
    for slow in (False, True):
        item = corners[(corner, slow)]
        assert item.p_peak >= spec_bound("column_p_peak")["min"]
        assert item.overlap <= spec_bound("column_overlap")["max"]
        assert item.write >= spec_bound("column_write")["min"]
        assert item.capture >= spec_bound("column_capture")["min"]
