import math
from dataclasses import replace
import os

import pytest

import core
import decks
import design as designs
import run as analysis
import spice
import spread
import study
from decks import TEMPS

CASES = os.path.join(os.path.dirname(__file__), "cases")


def fake_ctat(vbe3_at_27=0.62, slope=-1.75e-3, unit=1500.0):
    """A CTAT run as plain numbers: a linear VBE3, ideal diodes and a fixed unit resistor."""
    vbe3 = [vbe3_at_27 + slope * (temp - 27) for temp in TEMPS]
    vbe1 = [0.54 + slope * (temp - 27) for temp in TEMPS]
    vbe2 = [one + core.thermal_voltage(temp) * math.log(8) for one, temp in zip(vbe1, TEMPS)]
    return {"vbe3": vbe3, "vbe1": vbe1, "vbe2": vbe2, "ip02": [0.0] * len(TEMPS), "runit": [unit] * len(TEMPS),
            "leak1": [0.0] * len(TEMPS), "leak2": [0.0] * len(TEMPS)}


# equations (1) to (4)

def test_equation_one_by_hand():
    assert core.r_prime(100e3, 100e3, 100e3) == pytest.approx(200e3)
    assert core.i_ctat(0.6, 200e3, 4) == pytest.approx(12e-6)


def test_equation_two_by_hand():
    assert core.i_ptat(27, 20e3, 8) == pytest.approx(0.025866 * 2.0794 / 20e3, rel=1e-3)


def test_equations_three_and_four_by_hand():
    assert core.v_b(2e-6, 4e-6, 0.125, 50e3) == pytest.approx(50e3 * (2e-6 + 4.5e-6))
    vref = core.v_ref(2e-6, 4e-6, 0.125, 20e3, 10e3, 50e3)
    assert vref == pytest.approx(2e-6 * 80e3 + 4e-6 * (50e3 + 0.125 * 40e3))


def test_vref_is_the_string_walked_node_by_node():
    iptat, ictat, alpha, r1, r2, rb = 2e-6, 4e-6, 0.125, 20e3, 10e3, 50e3
    vb = core.v_b(iptat, ictat, alpha, rb)
    walked = vb + iptat * r1 + (iptat - alpha * ictat) * r2
    assert core.v_ref(iptat, ictat, alpha, r1, r2, rb) == pytest.approx(walked)


def test_coefficients_give_zero_tempco_where_a_over_b_is_k():
    a, b = core.coefficients(20, 30, 40, 300, 0.125, 4, 8)
    assert a == pytest.approx(math.log(8) * 90 / 20)
    assert b == pytest.approx(4 * (40 + 0.125 * 10) / 300)
    k = 1.75e-3 / core.BOLTZMANN_OVER_Q
    temps = [-40, 125]
    values = [a / k * (k * core.thermal_voltage(t)) + a / k * (0.62 - 1.75e-3 * (t - 27)) for t in temps]
    assert values[0] == pytest.approx(values[1], abs=1e-9)


def test_k_of_a_linear_vbe():
    vbe = [0.7 - 1.5e-3 * (temp + 40) for temp in TEMPS]
    assert core.k_coefficient(TEMPS, vbe) == pytest.approx(1.5e-3 / core.BOLTZMANN_OVER_Q)


def test_k_needs_two_points():
    with pytest.raises(core.AnalysisError):
        core.k_coefficient([27], [0.6])


# tempco, tilt and curvature

def test_box_tempco_by_hand():
    assert core.box_tempco([-40, 125], [0.6, 0.6 * (1 + 165e-6)]) == pytest.approx(1.0, rel=1e-3)


def test_tilt_and_curvature_of_a_line_and_a_parabola():
    line = [0.6 + 1e-5 * temp for temp in TEMPS]
    tilt, curvature = core.tilt_and_curvature(TEMPS, line)
    assert tilt == pytest.approx(1e-5 / (sum(line) / len(line)) * 1e6)
    assert curvature == pytest.approx(0, abs=1e-9)
    bowl = [0.6 - 1e-7 * (temp - 42.5) ** 2 for temp in TEMPS]
    tilt, curvature = core.tilt_and_curvature(TEMPS, bowl)
    assert tilt == pytest.approx(0, abs=1e-9)
    assert curvature == pytest.approx(core.box_tempco(TEMPS, bowl))


def test_tempco_of_a_zero_mean_fails():
    with pytest.raises(core.AnalysisError):
        core.box_tempco([-40, 125], [0.0, 0.0])


# limits, with cases just past each

def test_iq_just_past_40_ua_fails():
    assert not core.check_iq({"tt": 20.0, "fs_cold": 40.01})["met"]
    assert core.check_iq({"tt": 20.0, "fs_cold": 39.99})["met"]


def test_bias_just_past_1_ua_fails():
    assert not core.check_bias({"tt": 2.0, "ss_cold": 0.99})["met"]
    assert core.check_bias({"tt": 2.0, "ss_cold": 1.01})["met"]


def test_tempco_just_past_60_ppm_fails():
    assert not core.check_tempco({"tt": 30.0, "sf_hot": 60.01})["met"]
    verdict = core.check_tempco({"tt": 30.0, "sf_hot": 59.99})
    assert verdict["met"] and verdict["needs_correction"]
    assert not core.check_tempco({"tt": 30.0, "sf_hot": 44.9})["needs_correction"]
    assert core.check_tempco({"tt": 30.0, "sf_hot": 45.1})["needs_correction"]


@pytest.mark.parametrize("order", [("tt", "fs_cold"), ("fs_cold", "tt")])
def test_worst_supply_current_in_both_orders(order):
    figures = {order[0]: {"tt": 17.0, "fs_cold": 21.0}[order[0]], order[1]: {"tt": 17.0, "fs_cold": 21.0}[order[1]]}
    assert core.check_iq(figures)["corner"] == "fs_cold"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_lowest_bias_in_both_orders(order):
    values = {"tt": 1.3, "ss_cold": 1.1}
    assert core.check_bias({name: values[name] for name in order})["corner"] == "ss_cold"


@pytest.mark.parametrize("order", [("tt", "sf_hot"), ("sf_hot", "tt")])
def test_worst_tempco_in_both_orders(order):
    values = {"tt": 29.0, "sf_hot": 48.0}
    assert core.check_tempco({name: values[name] for name in order})["corner"] == "sf_hot"


def startup_row(overdrive=0.5, gate=0.05, dead_sense=0.0):
    return {"run": {"sense": 0.2 + overdrive, "vrs": 0.2}, "dead": {"sense": dead_sense, "vrs": 0.2, "g": gate}}


def test_startup_overdrive_just_below_the_limit_fails():
    with pytest.raises(core.AnalysisError, match="ff_hot"):
        analysis.check_startup({"tt": startup_row(), "ff_hot": startup_row(overdrive=0.099)})
    analysis.check_startup({"tt": startup_row(), "ff_hot": startup_row(overdrive=0.101)})


def test_startup_gate_just_above_the_limit_fails():
    with pytest.raises(core.AnalysisError, match="fs_cold"):
        analysis.check_startup({"tt": startup_row(), "fs_cold": startup_row(gate=0.201)})
    analysis.check_startup({"tt": startup_row(), "fs_cold": startup_row(gate=0.199)})


def test_startup_zero_state_above_v_rs_fails():
    with pytest.raises(core.AnalysisError):
        analysis.check_startup({"tt": startup_row(dead_sense=0.201)})


@pytest.mark.parametrize("order", [("tt", "sf_hot"), ("sf_hot", "tt")])
def test_startup_failing_corner_is_named_in_both_orders(order):
    rows = {"tt": startup_row(), "sf_hot": startup_row(overdrive=0.05)}
    with pytest.raises(core.AnalysisError, match="sf_hot"):
        analysis.check_startup({name: rows[name] for name in order})


@pytest.mark.parametrize("rows", [{}, {"tt": {"run": {"sense": 0.9}, "dead": startup_row()["dead"]}},
                                  {"tt": startup_row(overdrive=float("nan"))},
                                  {"tt": startup_row(gate=float("nan"))},
                                  {"tt": {"run": {"sense": "x", "vrs": 0.2}, "dead": startup_row()["dead"]}}])
def test_startup_of_nothing_or_garbage_fails(rows):
    with pytest.raises(core.AnalysisError):
        analysis.check_startup(rows)


@pytest.mark.parametrize("figures", [{}, {"tt": None}, {"tt": float("nan")}, {"tt": "12"}])
def test_worst_of_nothing_or_garbage_fails(figures):
    with pytest.raises(core.AnalysisError):
        core.worst(figures)


# ngspice output

def test_figures_are_read():
    assert spice.figures("vref_0 = 6.0e-01\nother line\n", ["vref_0"]) == {"vref_0": 0.6}


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="no figure"):
        spice.figures("vref_0 = 6.0e-01\n", ["vref_0", "vref_1"])


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.figures("vref_0 = 6.0e-0x1\n", ["vref_0"])


def test_figure_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.figures("vref_0 = 0.6\nvref_0 = 0.7\n", ["vref_0"])


def test_ngspice_error_fails():
    with pytest.raises(spice.SpiceError, match="reported"):
        spice.figures("Error: unknown subckt: xq1 q q 0 0 npn13g2\nvref_0 = 0.6\n", ["vref_0"])


def test_recorded_output_with_an_aborted_operating_point_fails():
    text = open(os.path.join(CASES, "ngspice_aborted.out")).read()
    with pytest.raises(spice.SpiceError):
        decks.read_sweep(text, {"vbe3": "v(q3)"})


def test_unset_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(spice.SpiceError, match="unset"):
        spice.model_lines()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.model_lines()


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_deck_that_breaks_fails(tmp_path):
    deck = "broken deck\nX1 a 0 nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.figures(spice.run(deck, tmp_path / "run"), ["a"])


def test_garbled_limits_file_fails(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(core.AnalysisError):
        analysis.corners(broken)
    with pytest.raises(core.AnalysisError):
        analysis.corners(tmp_path / "missing.toml")


# the state, the spread model and the study comparison

def test_state_follows_the_equations():
    design = designs.Design()
    data = fake_ctat()
    point = designs.state(design, data, TEMPS.index(27))
    unit = 1500.0
    iptat = core.i_ptat(27, design.units["R1"] * unit, 8)
    assert point["iptat"] == pytest.approx(iptat, rel=1e-9)
    ictat = 4 * 0.62 / (design.rprime_units() * unit)
    assert point["ictat"] == pytest.approx(ictat)
    assert point["bias"] == pytest.approx(iptat - ictat / 8)


def test_perturbed_model_at_rest_is_equation_four():
    design = designs.Design()
    point = designs.state(design, fake_ctat(), TEMPS.index(27))
    assert spread.vref_perturbed(design, point) == pytest.approx(point["vref"], rel=1e-9)


def test_leakage_leaves_the_string_in_both_models():
    design = designs.Design()
    data = fake_ctat()
    data["leak1"] = [5e-9] * len(TEMPS)
    data["leak2"] = [1e-9] * len(TEMPS)
    point = designs.state(design, data, TEMPS.index(27))
    dry = designs.state(design, fake_ctat(), TEMPS.index(27))
    unit = 1500.0
    expected = 5e-9 * design.units["R2"] * unit - 1e-9 * design.units["Rb"] * unit
    assert point["vref"] - dry["vref"] == pytest.approx(expected, rel=1e-6)
    assert spread.vref_perturbed(design, point) == pytest.approx(point["vref"], rel=1e-9)


def test_opamp1_offset_gain_is_the_papers():
    design = designs.Design()
    point = designs.state(design, fake_ctat(), TEMPS.index(27))
    units = design.units
    paper = (units["R1"] + units["R2"] + units["Rb"]) / units["R1"]
    assert spread.gain(design, point, "os1", 1e-4) == pytest.approx(paper, rel=1e-3)


def test_opamp2_offset_gain_is_the_papers():
    design = designs.Design()
    point = designs.state(design, fake_ctat(), TEMPS.index(27))
    units = design.units
    b = design.mirror_ratio * (units["Rb"] + design.alpha * (units["Rb"] - units["R2"])) / design.rprime_units()
    paper = b * design.rprime_units() / units["Ra"]
    # the paper leaves out that Q3's current, and so VBE3, moves with the offset
    assert spread.gain(design, point, "os2", 1e-4) == pytest.approx(paper, rel=0.1)


def analysis_profile():
    values = {"vref": [0.6 + 1e-5 * (temp - 42.5) - 2e-7 * (temp - 42.5) ** 2 for temp in TEMPS],
              "iptat": [2e-6] * len(TEMPS), "ictat": [5e-6] * len(TEMPS)}
    return values


def test_study_agreeing_passes():
    assert all(row[5] for row in study.compare(analysis_profile(), analysis_profile()))


def test_study_with_twice_the_ptat_current_fails():
    simulated = analysis_profile()
    simulated["iptat"] = [2 * value for value in simulated["iptat"]]
    rows = {row[0]: row[5] for row in study.compare(analysis_profile(), simulated)}
    assert not rows["iptat at 27 C"]


def test_study_with_the_ptat_term_doubled_fails_on_the_slopes():
    simulated = analysis_profile()
    ptat = 7.5 * core.BOLTZMANN_OVER_Q * 0.5
    simulated["vref"] = [value + ptat * (temp - 27) for value, temp in zip(simulated["vref"], TEMPS)]
    rows = {row[0]: row[5] for row in study.compare(analysis_profile(), simulated)}
    assert not rows["dVref/dT at -40 C"] and not rows["dVref/dT at 125 C"]


def test_study_with_the_slope_swapped_fails():
    expected = analysis_profile()
    simulated = dict(expected, vref=[expected["vref"][0] + expected["vref"][-1] - value for value in expected["vref"]])
    rows = {row[0]: row[5] for row in study.compare(expected, simulated)}
    assert not rows["dVref/dT at -40 C"] and not rows["dVref/dT at 125 C"]


def test_saturation_picks_the_first_step_at_95_percent():
    import mos
    ratios = [0.5, 0.9, 0.96, 0.99] + [1.0] * (len(mos.STEPS) - 4)
    assert mos.saturation(ratios) == mos.STEPS[2]
    with pytest.raises(spice.SpiceError):
        mos.saturation([0.5] * len(mos.STEPS))


def test_mismatch_that_does_not_act_fails():
    design = designs.Design()
    lines = []
    for index in range(spread.COPIES):
        lines += [f"npn_{index} = 0.6", f"unit_{index} = 1500"] + [f"{name}_{index} = 0.7" for name in design.sizes]
    with pytest.raises(core.AnalysisError, match="no mismatch"):
        spread.sigmas(design, "\n".join(lines))


@pytest.mark.parametrize("order", [(0.12, 0.08), (0.08, 0.12)])
def test_lowest_margin_is_kept_in_both_orders(order):
    rows = {}
    for index, margin in enumerate(order):
        analysis.lowest(rows, "p100 above e1", margin, f"corner{index}", 27)
    assert rows["p100 above e1"][0] == 0.08


def test_optimal_k_balances_two_corners_in_either_order():
    steep = fake_ctat(slope=-1.80e-3)
    shallow = fake_ctat(slope=-1.70e-3)
    one = designs.optimal_k({"a": steep, "b": shallow})
    two = designs.optimal_k({"b": shallow, "a": steep})
    assert one == pytest.approx(two, abs=1e-6)
    low, high = (1.70e-3 / core.BOLTZMANN_OVER_Q, 1.80e-3 / core.BOLTZMANN_OVER_Q)
    assert low < one < high


def test_string_is_near_k_and_its_vref_target_or_fails():
    design = designs.Design()
    data = {"tt": fake_ctat()}
    k = designs.optimal_k(data)
    chosen = designs.choose_string(design, k, data)
    units = chosen.units
    a, b = core.coefficients(units["R1"], units["R2"], units["Rb"], chosen.rprime_units(), chosen.alpha,
                             chosen.mirror_ratio, chosen.ratio)
    assert abs(a / b / k - 1) <= designs.K_SPAN
    assert units["Rb"] >= designs.MIN_UNITS["Rb"]
    point = designs.state(chosen, data["tt"], TEMPS.index(27))
    assert point["vref"] == pytest.approx(designs.VREF_TARGET, rel=0.02)
    with pytest.raises(core.AnalysisError):
        designs.choose_string(design, 1000.0, data)


@pytest.mark.parametrize("order", [("flat", "tilted"), ("tilted", "flat")])
def test_string_is_chosen_by_its_worst_corner_in_either_order(order):
    design = designs.Design()
    corners = {"flat": fake_ctat(), "tilted": fake_ctat(slope=-1.85e-3)}
    data = {name: corners[name] for name in order}
    chosen = designs.choose_string(design, designs.optimal_k(data), data)
    other = designs.choose_string(design, designs.optimal_k(data), {name: data[name] for name in reversed(order)})
    assert chosen.units == other.units


def test_sink_is_the_fewest_copies_that_hold_1_ua():
    design = designs.Design(units={"R1": 30, "R2": 10, "Rb": 40, "Ra": 160, "Rc": 160, "Rd": 160},
                            sinks={"ota1_tail": 2, "ota1_out": 2, "vref_sink": 0})
    data = {"tt": fake_ctat()}
    sized = analysis.size_sink(design, data, 0.0)
    count = sized.sinks["vref_sink"]
    rows = analysis.bias_rows(sized, data, analysis.profile(sized, data), 0.0)
    assert min(row["with_sink_ua"] for row in rows.values()) >= 1.0
    assert count > 0
    fewer = replace(design, sinks={**design.sinks, "vref_sink": count - 1})
    rows = analysis.bias_rows(fewer, data, analysis.profile(fewer, data), 0.0)
    assert min(row["with_sink_ua"] for row in rows.values()) < 1.0


def test_sink_keeps_the_design_count_for_the_follower_pole():
    design = designs.Design(units={"R1": 30, "R2": 10, "Rb": 40, "Ra": 160, "Rc": 160, "Rd": 160})
    sized = analysis.size_sink(design, {"tt": fake_ctat()}, 0.0)
    assert sized.sinks["vref_sink"] == design.sinks["vref_sink"] == 16


def test_second_stage_units_match_the_load_density():
    assert analysis.matched_units(2, 2) == 2
    assert analysis.matched_units(1, 2) == 1
    with pytest.raises(ValueError):
        analysis.matched_units(1, 3)
