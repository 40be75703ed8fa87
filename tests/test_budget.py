# ---------------------------------------------------------------------------
# test_budget.py   error budget equations, readers and sizing
# ---------------------------------------------------------------------------
import io
import math
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

from vilmo import budget

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Course example
# ---------------------------------------------------------------------------
# Notes on amplifier frequency response: Miller effect, zero-value time
# constants, two-stage CMOS op amp, pole splitting, slew rate, feedback and
# stability, section "Design Example (2-stage op amp)". Figures typed from it.

GM1      = 353.5e-6
GM2      = 707e-6
R1       = 333.34e3
R2       = 166.67e3
C1       = 1.15e-12
C2       = 7.88e-12
CC       = 4e-12


def test_course_crossover():
    assert budget.crossover_hz(GM1, CC, beta=1.0) == pytest.approx(14e6, rel=0.01)
    assert 2 * math.pi * budget.crossover_hz(GM1, CC, beta=1.0) == pytest.approx(88e6, rel=0.01)


def test_course_dominant_pole():
    # hand figure 6.36 krad/s, from 1/(gm2 R1 R2 C)
    b1 = budget.zero_value_b1(R1, C1, R2, C2, GM2, CC)
    assert budget.dominant_pole(b1) == pytest.approx(6.36e3, rel=0.05)


def test_course_second_pole():
    p2 = budget.second_pole(GM2, C1, C2, CC)
    assert p2 == pytest.approx(60.9e6, rel=0.05)
    assert p2 / (2 * math.pi) == pytest.approx(10e6, rel=0.02)


def test_course_zero():
    # 28 MHz by hand, 28.6 MHz from SPICE
    zero = budget.nulling_zero(GM2, CC, 0.0) / (2 * math.pi)
    assert zero == pytest.approx(28e6, rel=0.01)
    assert zero == pytest.approx(28.6e6, rel=0.03)


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------

def network(r1, c1, r2, c_load, gm, cc, rz, c_bridge=0.0):
    # Nodes PG, VOUT and the inner plate, with Rz between the plate and VOUT.
    conductance = np.zeros((3, 3))
    conductance[0, 0] = 1.0 / r1
    conductance[1, 1] = 1.0 / r2
    conductance[1, 0] += gm
    g = 1.0 / rz
    conductance[1, 1] += g
    conductance[2, 2] += g
    conductance[1, 2] -= g
    conductance[2, 1] -= g
    capacitance = np.zeros((3, 3))
    capacitance[0, 0] = c1 + cc + c_bridge
    capacitance[1, 1] = c_load + c_bridge
    capacitance[2, 2] = cc
    capacitance[0, 2] = capacitance[2, 0] = -cc
    capacitance[0, 1] = capacitance[1, 0] = -c_bridge
    return conductance, capacitance


def exact_poles(conductance, capacitance):
    eigenvalues = np.linalg.eigvals(np.linalg.solve(conductance, capacitance))
    return np.sort(1.0 / np.abs(eigenvalues[np.abs(eigenvalues) > 0]))


def transfer(conductance, capacitance, s):
    return np.linalg.solve(conductance + s * capacitance, np.array([1.0, 0.0, 0.0]))[1]


VALUES = dict(r1=4.1e6, c1=3.3e-12, r2=2.7e4, c_load=1.1e-9, gm=0.94e-3, cc=40e-12)


@pytest.mark.parametrize("rz, c_bridge", [(2.0e3, 0.0), (470.0, 0.0), (2.0e3, 0.19e-12)])
def test_b1_is_the_exact_first_coefficient(rz, c_bridge):
    conductance, capacitance = network(**VALUES, rz=rz, c_bridge=c_bridge)
    exact = np.trace(np.linalg.solve(conductance, capacitance))
    estimate = budget.zero_value_b1(VALUES["r1"], VALUES["c1"], VALUES["r2"], VALUES["c_load"],
                                    VALUES["gm"], VALUES["cc"], rz, c_bridge)
    assert estimate == pytest.approx(exact, rel=1e-9)


def test_b1_distinguishes_r1_and_r2():
    straight = budget.zero_value_b1(1e6, 2e-12, 1e3, 5e-12, 1e-3, 1e-12)
    swapped = budget.zero_value_b1(1e3, 2e-12, 1e6, 5e-12, 1e-3, 1e-12)
    assert straight == pytest.approx(2e-6 + (1e6 + 1e3 + 1e6) * 1e-12 + 5e-9, rel=1e-12)
    assert swapped != pytest.approx(straight, rel=0.1)


def test_second_pole_against_exact_roots():
    # Pole splitting neglects terms of order 1/(gm R2), so the output stage
    # is given a gain near 1000 here.
    values = dict(VALUES, r2=1e6)
    conductance, capacitance = network(**values, rz=1e-3)
    poles = exact_poles(conductance, capacitance)
    estimate = budget.second_pole(values["gm"], values["c1"], values["c_load"], values["cc"])
    assert estimate == pytest.approx(poles[1], rel=0.01)


def test_second_pole_closed_form():
    assert budget.second_pole(2e-3, 1e-12, 3e-12, 4e-12) == pytest.approx(
        2e-3 * 4e-12 / (3e-24 + 4e-12 * 4e-12), rel=1e-12)


@pytest.mark.parametrize("rz", [300.0, 3000.0])
def test_nulling_zero_nulls_the_transfer(rz):
    conductance, capacitance = network(**VALUES, rz=rz)
    zero = budget.nulling_zero(VALUES["gm"], VALUES["cc"], rz)
    assert (zero > 0) == (rz < 1.0 / VALUES["gm"])
    ratio = abs(transfer(conductance, capacitance, zero)) / abs(transfer(conductance, capacitance, 0.0))
    assert ratio < 1e-9


def test_nulling_zero_at_infinity():
    assert budget.nulling_zero(2e-3, 40e-12, 500.0) == math.inf


def test_nulling_pole_against_exact_roots():
    rz = 2.0e3
    conductance, capacitance = network(**VALUES, rz=rz)
    poles = exact_poles(conductance, capacitance)
    assert budget.nulling_pole(rz, VALUES["c1"]) == pytest.approx(poles[2], rel=0.1)
    assert budget.nulling_pole(rz, VALUES["c1"]) == pytest.approx(1.0 / (rz * VALUES["c1"]), rel=1e-12)


# ---------------------------------------------------------------------------
# Margin, slew, droop and current
# ---------------------------------------------------------------------------

def test_phase_margin_two_poles():
    assert budget.phase_margin_deg(1.0, 1.0, math.inf, math.inf) == pytest.approx(45.0, abs=1e-9)
    assert budget.phase_margin_deg(1.0, math.sqrt(3.0), math.inf, math.inf) == pytest.approx(60.0)


def test_phase_margin_zero_sign_both_ways():
    plain = budget.phase_margin_deg(1.0, 2.0, math.inf, 1e12)
    right = budget.phase_margin_deg(1.0, 2.0, 1.0, 1e12)
    left = budget.phase_margin_deg(1.0, 2.0, -1.0, 1e12)
    assert right == pytest.approx(plain - 45.0)
    assert left == pytest.approx(plain + 45.0)


def test_phase_margin_counts_the_dominant_pole():
    assert budget.phase_margin_deg(1.0, 1.0, math.inf, math.inf, p1=1.0) == pytest.approx(90.0)


def test_crossover_of_the_architecture():
    # Architecture section 4.1, Cc near 40 pF and gm1 near 32 uS.
    assert budget.crossover_hz(32e-6, 40e-12) == pytest.approx(32e-6 / 1.4 / (2 * math.pi * 40e-12))
    assert budget.UGF_MIN < budget.crossover_hz(32e-6, 40e-12) < budget.UGF_MAX


def test_slew_rate():
    assert budget.slew_rate(60e-6, 40e-12) == pytest.approx(1.5e6)


def test_droop_terms_of_the_architecture():
    # Architecture section 4.2, 290 mV at a coupling of 0.89 loses 36 mV.
    terms = budget.droop(0.574, 0.864, 8.0, 1.0, 1e-9, 4.9e-3, 100e-9, 0.055)
    assert terms.source_gate == pytest.approx(0.290)
    assert terms.coupling_loss == pytest.approx(0.036, abs=0.5e-3)
    coupling = 8.0 / 9.0
    assert terms.ramp_lag == pytest.approx(1e-9 * 4.9e4 / (coupling * 0.055) ** 2)
    assert terms.total == pytest.approx(terms.source_gate + terms.coupling_loss + terms.ramp_lag)


def test_ground_current_of_the_architecture():
    # Architecture section 4.4, bias, tail, 280 kOhm divider, replica floor and share
    assert budget.ground_current(1e-6, 2.5e-6, 1.4, 280e3, 5e-6) == pytest.approx(13.5e-6)
    assert budget.ground_current(1e-6, 2.5e-6, 1.4, 280e3, 5e-6, 60e-6) == pytest.approx(73.5e-6)


def test_loop_gain():
    assert budget.loop_gain(80.0 / budget.BETA, 0.06, 500.0) == pytest.approx(80.0 * 30.0)


# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner, change", [("slow_cold", 0.226), ("tt", 0.258), ("fast_hot", 0.290)])
def test_pass_table_gives_the_architecture_figures(corner, change):
    # Architecture section 4.2, 250 fingers of 10 um
    light = budget.pass_point(corner, 0.1e-3, 250)
    heavy = budget.pass_point(corner, 5e-3, 250)
    assert heavy.vsg - light.vsg == pytest.approx(change, abs=1e-3)


def test_pass_headroom_of_the_architecture():
    assert budget.pass_point("slow_cold", 5e-3, 250).vsg == pytest.approx(1.11, abs=0.01)


def test_replica_share_matches_the_operating_point():
    # tt closed-loop operating point: 0.345 uA at 55.4 uA of pass current and
    # 23.7 uA at 5.027 mA
    assert budget.replica_share("tt", 55.4e-6, 250) == pytest.approx(0.345e-6, rel=0.05)
    assert budget.replica_share("tt", 5.027e-3, 250) == pytest.approx(23.7e-6, rel=0.05)


def test_table_refuses_to_extrapolate():
    with pytest.raises(ValueError):
        budget.pass_point("tt", 5e-3, 10)


# ---------------------------------------------------------------------------
# Netlist sizes and table
# ---------------------------------------------------------------------------
REDUCED = (CASES / "budget_blocks.spice").read_text()
EXTRACTED = (CASES / "budget_extracted.spice").read_text()


@pytest.mark.parametrize("text, value", [("50f", 50e-15), ("1.5k", 1.5e3), ("5meg", 5e6),
                                         ("2.9", 2.9), ("1e-9", 1e-9), ("10pF", 10e-12)])
def test_spice_number(text, value):
    assert budget.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_garble():
    with pytest.raises(budget.BenchError):
        budget.spice_number("x50f")


def test_block_lines_join_continuations():
    ports, lines = budget.block_lines(REDUCED, "vilmo_ea")
    assert ports == ["VIN", "VSS", "VREF", "FB", "PG", "VOUT", "NBIAS", "NBOOST"]
    sink = budget.elements(lines)["xmu7"]
    assert sink.nodes == ("vout", "ubg", "vss", "vss") and sink.params["m"] == "12"
    with pytest.raises(budget.BenchError):
        budget.block_lines(REDUCED, "vilmo_bias")


def test_wiring_of_the_extraction():
    # every capacitor on PG, the MIM units and the floating net's holder aside
    found = budget.capacitors(EXTRACTED)
    assert budget.wire_load(found, "pg") == pytest.approx(490e-15, rel=1e-9)
    assert budget.wire_load(found, "pg", ("vout", "cz")) == pytest.approx(210e-15, rel=1e-9)
    assert found[frozenset(("vout", "vss"))] == pytest.approx(210e-15, rel=1e-9)
    assert budget.capacitors(REDUCED) == {}


def test_sizes_of_the_reduced_blocks():
    # Capacitances are compared by rel alone, because approx allows 1e-12 absolute.
    sizes = budget.read_sizes(REDUCED, EXTRACTED)
    assert sizes.fingers == 250 and sizes.mz_fingers == 160 and sizes.diode_fingers == 2
    assert sizes.cc == pytest.approx(2 * 5.030e-12, rel=1e-9)
    assert sizes.i_tail == pytest.approx(2.5e-6)
    assert sizes.i_mirrors == pytest.approx(4.5e-6)
    assert sizes.i_floor == pytest.approx(25e-9)
    assert sizes.c_wiring == pytest.approx(490e-15, rel=1e-9)
    assert sizes.tap == pytest.approx(0.5)
    assert sizes.r_divider == pytest.approx(4 * (budget.RES_HEADS + 122 * budget.RES_PER_UM))


def test_sizes_of_the_project_netlist():
    sizes = budget.read_sizes(extracted=EXTRACTED)
    assert sizes.fingers == 250
    assert sizes.cc == pytest.approx(8 * 5.030e-12, rel=1e-9)
    assert sizes.tap == pytest.approx(1.0 / 1.4)


def test_table_needs_the_extraction(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(budget, "EXTRACTED", tmp_path / "extracted")
    assert budget.main([]) == 1
    assert "run `make extracted`" in capsys.readouterr().err


def test_sizes_refuse_a_geometry_outside_the_tables():
    with pytest.raises(ValueError, match="xpass.xmp"):
        budget.read_sizes(REDUCED.replace("w=10 l=0.25 m=250", "w=10 l=0.18 m=250"), EXTRACTED)


def test_table_of_the_project_netlist(capsys):
    # The table as make budget prints it, with PG wiring from the uncommitted extraction.
    missing = [name for name in ("vilmo_ea", "vilmo_pass") if not (budget.EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"build/extracted has no {', '.join(missing)}, run `make extracted` first")
    assert budget.main([]) == 0
    text = capsys.readouterr().out
    assert "250 fingers" in text and "MISS" not in text


def test_table_shows_a_miss_and_fails(monkeypatch, capsys):
    # two MIM units against eight, and a divider tap at half of VOUT
    checks = {check.quantity: check for check in budget.budget_checks(budget.read_sizes(REDUCED))}
    assert not checks["C1 against Cc"].met
    assert not checks["divider tap"].met
    assert checks["VSG at 5 mA, slow_cold"].met
    project = budget.read_sizes
    monkeypatch.setattr(budget, "read_sizes", lambda: project(REDUCED, EXTRACTED))
    assert budget.main([]) == 1
    assert "MISS" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def test_pz_dominant_skips_cancelled_pairs():
    result = budget.parse_pz((CASES / "budget_pz_clean.txt").read_text())
    assert not result.limited
    assert budget.pz_dominant_hz(result) == pytest.approx(40.0, rel=1e-9)
    assert not result.zeros_limited
    reversed_order = budget.PoleZero(result.poles[::-1], result.zeros[::-1], False)
    assert budget.pz_dominant_hz(reversed_order) == pytest.approx(40.0, rel=1e-9)


def test_pz_limit_and_astray_do_not_serve():
    limited = budget.parse_pz((CASES / "budget_pz_limited.txt").read_text())
    assert limited.limited and not limited.zeros_limited
    assert budget.pz_dominant_hz(limited) is None
    astray = budget.parse_pz((CASES / "budget_pz_astray.txt").read_text())
    assert budget.pz_dominant_hz(astray) is None
    stalled = budget.parse_pz((CASES / "budget_pz_stalled.txt").read_text())
    assert budget.pz_dominant_hz(stalled) is None
    pair = budget.PoleZero([complex(-10.0, 5.0), complex(-10.0, -5.0), complex(-100.0, 0.0)], [], False)
    assert budget.pz_dominant_hz(pair) == pytest.approx(100.0 / (2 * math.pi))


def test_pz_keeps_the_poles_of_a_stopped_zero_search():
    # tt, 5 mA: the pole search completed and the zero search stopped
    result = budget.parse_pz((CASES / "budget_pz_zero_limited.txt").read_text())
    assert not result.limited and result.zeros_limited
    assert len(result.poles) == 23 and len(result.zeros) == 14
    assert budget.pz_dominant_hz(result) == pytest.approx(205.6326959 / (2 * math.pi), rel=1e-9)


def test_pz_without_low_pole_does_not_serve():
    result = budget.PoleZero([complex(-2 * math.pi * 5e6, 0.0)], [], False)
    assert budget.pz_dominant_hz(result) is None


def test_pz_without_poles_fails():
    with pytest.raises(budget.BenchError):
        budget.parse_pz((CASES / "budget_pz_empty.txt").read_text())


def test_pz_figures_name_the_fallback_loads():
    # 50 uA served, 1 mA stopped, 5 mA astray
    found = []
    for load, case in (("50u", "clean"), ("1m", "limited"), ("5m", "astray")):
        result = budget.parse_pz((CASES / f"budget_pz_{case}.txt").read_text())
        found.append(budget.Poles(load, 1.4, None, 40.0, budget.pz_dominant_hz(result), 40.0, 40.0, "",
                                  result.limited))
    assert budget.pz_figures(found) == [("pz_found_50u", 1), ("pz_stopped_50u", 0),
                                        ("pz_found_1m", 0),  ("pz_stopped_1m", 1),
                                        ("pz_found_5m", 0),  ("pz_stopped_5m", 0)]


def test_printed_values():
    text = "v(vout) = 1.401700e+00\n@m.x1.m1[gm] = 6.15768e-02\nac_pole_hz          =  3.912556e+01\n" \
           "v(fb) = garbled\nNote: done\n"
    assert budget.printed_values(text) == {"v(vout)": 1.4017, "@m.x1.m1[gm]": 6.15768e-02,
                                           "ac_pole_hz": 39.12556}


def test_failures_found_in_logs():
    assert not budget.FAILURE.search("Warning: Eta0 = -0.002 is negative.\nNote: Dynamic gmin stepping completed\n")
    assert budget.FAILURE.search("Error: unknown subckt: x1\n")
    assert budget.FAILURE.search("error: operating point VOUT = 1.79682 V is not regulated\n")
    assert budget.FAILURE.search("Note: Transient op started\n")


# ---------------------------------------------------------------------------
# Operating point, zero-value estimate and linear equivalent
# ---------------------------------------------------------------------------
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def operating_point(changes, cells=REDUCED):
    # every printed vector, MIM units of 5 pF and divider units of 35 kOhm
    values = dict.fromkeys(budget.operating_prints(cells), 0.0)
    for vector in values:
        if vector.startswith("@c."):
            values[vector] = 5e-12
        elif vector.startswith("@r."):
            values[vector] = 0.4e3 if ".rhead[" in vector else 34.6e3
    for (path, name), value in changes.items():
        model = PFET if f"@m.{path}.m{PFET}[gm]" in values else NFET
        values[f"@m.{path}.m{model}[{name}]"] = value
    return values


def test_prints_name_every_device_by_path():
    prints = budget.operating_prints(REDUCED)
    assert f"@m.xpass.xmp.m{PFET}[gm]" in prints
    assert f"@m.xea.xmu7.m{NFET}[capbd]" in prints
    assert f"@m.xdomain.m{NFET}[cgg]" in prints
    assert "@c.xpass.xcc2.c1[capacitance]" in prints
    assert "@r.xdiv.xr4.rbody[resistance]" in prints
    assert len(prints) == (8 + 7 + 1) * len(budget.MOS_PARAMETERS) + 2 + 8


def test_loop_point_from_printed_values():
    values = operating_point({
        ("xpass.xmp", "gm"):    60e-3,
        ("xpass.xmp", "gds"):   2e-3,
        ("xpass.xmp", "cgg"):   3.3e-12,
        ("xpass.xmp", "cgd"):   -0.01e-12,
        ("xpass.xmp", "cgdo"):  0.18e-12,
        ("xpass.xmp", "capbd"): 1.2e-12,
        ("xea.xm2", "gds"):     0.2e-6,
        ("xea.xm4", "gds"):     0.05e-6,
        ("xpass.xmz", "gds"):   10e-3,
        ("xpass.xmw", "gds"):   2.5e-3,
        ("xdomain", "cgg"):     1e-9,
    })
    point = budget.loop_point(values, REDUCED)
    assert point.r1 == pytest.approx(4e6)
    assert point.c_bridge == pytest.approx(0.19e-12, rel=1e-9)
    assert point.c1 == pytest.approx(3.3e-12 + 0.18e-12 - 0.19e-12, rel=1e-9)
    assert point.r2 == pytest.approx(1.0 / (2e-3 + 1.0 / 140e3))
    assert point.c_load == pytest.approx(1e-9 + 1.2e-12, rel=1e-9)
    assert point.cc == pytest.approx(10e-12, rel=1e-9)
    assert point.rz == pytest.approx(80.0)
    assert point.rz_nulling == pytest.approx(100.0)
    assert point.pg_wiring == point.out_wiring == 0.0
    b1 = budget.zero_value_b1(4e6, point.c1, point.r2, point.c_load, 60e-3, 10e-12, 80.0, 0.19e-12)
    assert budget.zvtc_pole_hz(point) == pytest.approx(1.0 / (2 * math.pi * b1))


def test_roles_of_the_extracted_core():
    found = lambda role: [path for path, _ in budget.role_devices(EXTRACTED, role)]
    assert found("pass") == ["xpass.xm0_0", "xpass.xm0_1", "xpass.xm1_0"]
    assert found("replica") == ["xpass.xm4_0"]
    assert found("nulling") == ["xpass.xm2_0", "xpass.xm2_1"]
    assert found("bypass") == ["xpass.xm3_0"]
    assert found("hold") == ["xpass.xm7_0"]
    assert found("pg") == ["xea.xm0_0", "xea.xm0_1", "xea.xm3_0", "xea.xm5_0"]
    assert found("sink") == ["xea.xm6_0", "xea.xm7_0"]


def test_roles_of_the_schematic():
    found = lambda role: [path for path, _ in budget.role_devices(REDUCED, role)]
    assert found("pass") == ["xpass.xmp"] and found("nulling") == ["xpass.xmz"]
    assert found("bypass") == ["xpass.xmw"] and found("sink") == ["xea.xmu7"]
    assert found("pg") == ["xea.xm2", "xea.xm4", "xea.xmu11"]


def test_missing_role_fails():
    with pytest.raises(budget.BenchError, match="no hold device"):
        budget.role_devices(EXTRACTED.replace("XM7_0 VSS ENB cz", "XM7_0 VSS ENB zg"), "hold")


def test_prints_of_the_extracted_core():
    prints = budget.operating_prints(EXTRACTED)
    assert f"@m.xpass.xm0_1.m{PFET}[cgso]" in prints
    assert f"@m.xea.xm8_0.m{PFET}[gm]" in prints
    assert [vector for vector in prints if vector.startswith("@c.")] == [
        "@c.xpass.x152.c1[capacitance]", "@c.xpass.x186.c1[capacitance]"]
    assert len(prints) == (10 + 13 + 1) * len(budget.MOS_PARAMETERS) + 2 + 8


def test_loop_point_of_the_extracted_core():
    # Groups xm0_* carry VOUT on their source and xm1_0 on its drain, and
    # the sink's second group is reversed too.
    values = operating_point({
        ("xpass.xm0_0", "gm"):    25e-3,  ("xpass.xm0_1", "gm"):    25e-3,  ("xpass.xm1_0", "gm"):    10e-3,
        ("xpass.xm0_0", "gds"):   1e-3,   ("xpass.xm0_1", "gds"):   1e-3,   ("xpass.xm1_0", "gds"):   0.5e-3,
        ("xpass.xm0_0", "cgg"):   1.5e-12, ("xpass.xm0_1", "cgg"):  1.5e-12, ("xpass.xm1_0", "cgg"):  0.3e-12,
        ("xpass.xm0_0", "cgd"):   -4e-15, ("xpass.xm0_1", "cgd"):   -4e-15, ("xpass.xm1_0", "cgd"):   -2e-15,
        ("xpass.xm0_0", "cgso"):  80e-15, ("xpass.xm0_1", "cgso"):  80e-15, ("xpass.xm1_0", "cgdo"):  10e-15,
        ("xpass.xm0_0", "cgdo"):  70e-15, ("xpass.xm0_1", "cgdo"):  70e-15, ("xpass.xm1_0", "cgso"):  9e-15,
        ("xpass.xm0_0", "capbs"): 0.5e-12, ("xpass.xm0_1", "capbs"): 0.5e-12, ("xpass.xm1_0", "capbd"): 0.1e-12,
        ("xpass.xm0_0", "capbd"): 0.4e-12, ("xpass.xm1_0", "capbs"): 0.3e-12,
        ("xpass.xm4_0", "cgg"):   12e-15,
        ("xea.xm0_0", "gds"):     50e-9,  ("xea.xm0_1", "gds"):     50e-9,
        ("xea.xm3_0", "gds"):     100e-9, ("xea.xm5_0", "gds"):     50e-9,
        ("xea.xm0_0", "capbd"):   3e-15,  ("xea.xm5_0", "capbs"):   2e-15,  ("xea.xm5_0", "capbd"):   7e-15,
        ("xea.xm3_0", "cgdo"):    1e-15,  ("xea.xm5_0", "cgso"):    0.5e-15, ("xea.xm5_0", "cgdo"):   6e-15,
        ("xea.xm6_0", "gds"):     2e-6,   ("xea.xm7_0", "gds"):     0.2e-6,
        ("xea.xm6_0", "capbd"):   40e-15, ("xea.xm7_0", "capbs"):   4e-15,  ("xea.xm7_0", "capbd"):   9e-15,
        ("xpass.xm2_0", "gds"):   5e-3,   ("xpass.xm2_1", "gds"):   5e-3,
        ("xpass.xm3_0", "gds"):   2.5e-3, ("xpass.xm7_0", "gds"):   0.0,
        ("xdomain", "cgg"):       1e-9,
    }, EXTRACTED)
    point = budget.loop_point(values, EXTRACTED)
    assert point.gm_pass == pytest.approx(60e-3)
    assert point.r1 == pytest.approx(4e6)
    device_bridge = 4e-15 + 4e-15 + 2e-15 + 80e-15 + 80e-15 + 10e-15
    assert point.c_bridge == pytest.approx(device_bridge + 80e-15, rel=1e-9)
    gates = 3.3e-12 + 2 * (80e-15 + 70e-15) + 10e-15 + 9e-15
    pg_side = 3e-15 + 2e-15 + 1e-15 + 0.5e-15
    assert point.c1 == pytest.approx(gates - device_bridge + 12e-15 + pg_side + 210e-15, rel=1e-9)
    assert point.r2 == pytest.approx(1.0 / (2.5e-3 + 1.0 / 140e3 + 2.2e-6))
    assert point.c_load == pytest.approx(1e-9 + 1.0e-12 + 0.1e-12 + 40e-15 + 4e-15 + 710e-15, rel=1e-9)
    assert point.cc == pytest.approx(10e-12 + 200e-15, rel=1e-9)
    assert point.rz == pytest.approx(80.0)
    assert point.rz_nulling == pytest.approx(100.0)
    assert point.pg_wiring == pytest.approx(490e-15, rel=1e-9)
    assert point.out_wiring == pytest.approx(1140e-15, rel=1e-9)


def test_linear_deck_grounds_floating_nets(tmp_path):
    env = budget.Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    deck = budget.linear_deck(env, EXTRACTED, operating_point({}, EXTRACTED), "5m").splitlines()
    assert "Cw4 PG 0 30f" in deck
    assert "Cw3 PG cz 200f" in deck
    assert not any(line.lower().startswith("rfloat") or "net_" in line for line in deck)


def test_linear_mos_forward_and_reverse():
    device = SimpleNamespace(gm=1e-3, gmbs=2e-4, gds=1e-5, vds=0.3, cgg=3e-15, cgs=-2e-15, cgd=-0.5e-15,
                             cgb=-0.5e-15, cgso=0.1e-15, cgdo=0.2e-15, cgbo=0.0, capbd=1e-15, capbs=2e-15)
    lines = budget.linear_mos("xm1", ("d", "g", "s", "b"), device)
    assert lines[0] == "gxm1m  d s g s 1.000000e-03"
    assert "cxm1gs g s 2.000000e-15" in lines
    assert "cxm1db d b 1.000000e-15" in lines
    reverse = budget.linear_mos("xm1", ("d", "g", "s", "b"), SimpleNamespace(**{**vars(device), "vds": -0.3}))
    assert reverse[0] == "gxm1m  s d g d 1.000000e-03"
    assert "cxm1gs g d 2.000000e-15" in reverse
    assert "cxm1db d b 1.000000e-15" in reverse


def test_linear_deck_keeps_passives_and_grounds_bias(tmp_path):
    env = budget.Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    values = operating_point({("xpass.xmp", "gm"): 60e-3, ("xdomain", "cgg"): 1e-9})
    deck = budget.linear_deck(env, REDUCED, values, "5m").splitlines()
    assert deck[1].startswith("* generated by vilmo/budget.py")
    assert "xcc1   PG CZ sky130_fd_pr__cap_mim_m3_1 w=50 l=50" in deck
    assert "xr2    N1   FB  VSS sky130_fd_pr__res_high_po w=1 l=122" in deck
    assert "gxmpm  vout vin pg vin 6.000000e-02" in deck
    assert "xea 0 0 0 fbin pg vout 0 0 0 vilmo_ea" in deck
    assert "xpass 0 0 pg vout 0 0 vilmo_pass" in deck
    assert "cdomain vout 0 1.000000e-09" in deck
    assert not any(NFET in line or PFET in line for line in deck)


def test_open_loop_deck_runs_the_committed_deck(tmp_path):
    env = budget.Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    deck = budget.open_loop_deck(env, 50e-6, ["@m.xpass.xmp.mx[gm]"]).splitlines()
    assert deck[0] == budget.OPEN_LOOP.read_text().splitlines()[0]
    assert deck[1:3] == [f".include {env.header}", f".include {env.netlist}"]
    assert ".param iload=5e-05" in deck
    assert deck[deck.index("print @m.xpass.xmp.mx[gm]") - 1].startswith('echo "vout_op')
    assert f".include {budget.ROOT / 'benches' / 'fixture.spice'}" in deck


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_bench_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert budget.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_refuses_an_empty_netlist(monkeypatch, tmp_path, capsys):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert budget.main(["bench"]) == 1
    assert "empty" in capsys.readouterr().err
