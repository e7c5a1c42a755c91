import cmath
import importlib.util
import math
from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("standalone", ROOT / "blocks/bandgap/benches/standalone.py")
standalone = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(standalone)

BOLTZMANN = 1.380649e-23

# every node that the benches hold after their continuation, as plain resistors to ground; the opamps' nodes
# are inside their instances, as in the core, because a transient's starting values name them there
HELD_CELLS = """
.subckt stand_in_ota1 VSS
Rmirror mirror VSS 1k
Rcommon common VSS 1k
.ends stand_in_ota1
.subckt stand_in_ota2 VSS
Rfirst first VSS 1k
Rmirror mirror VSS 1k
.ends stand_in_ota2
"""
INNER = ("pg", "e1", "e2", "x", "vb", "a", "tap", "tail2", "nref", "comp")


def held_nodes(skip=()):
    return "\n".join(["Vq3 q3s VSS 0.63", "Rq3 q3s q3 1k", "xota1 VSS stand_in_ota1", "xota2 VSS stand_in_ota2",
                      *[f"R{node} {node} VSS 1k" for node in INNER if node not in skip]])


def stand_in(body, name="bandgap_sf", ports="VDD VSS VREF", skip=()):
    return "\n".join([HELD_CELLS, f".subckt {name} {ports}", held_nodes(skip), body, f".ends {name}"])


def run_bench(bench, core, folder, temp=27, vdd=2.5, params=None, form="short"):
    try:
        body = standalone.bench_text(bench, "sf", thermal="", form=form)
    except FileNotFoundError as missing:
        pytest.fail(str(missing))
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    deck = "\n".join([f"{bench} bench on a stand-in core", *spice.model_lines(), f".temp {temp}",
                      f".param vdd={vdd}", core, body.replace("\n.end\n", "\n"), *extra, ".end", ""])
    return spice.run(deck, folder)


def follower_core(vref):
    return stand_in("\n".join([f"Bref VREF VSS v={vref}", "Rgate gate VSS 1k"]))


def test_load_of_a_known_output_resistance(tmp_path):
    core = stand_in("\n".join(["Vsource source VSS 0.59", "Rout source VREF 2", "Rgate gate VSS 1k"]))
    output = run_bench("load", core, tmp_path)
    assert spice.figures(output, ("load_mv_per_ma",))["load_mv_per_ma"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("load", ["250u", "1m"])
def test_zout_holds_the_load_it_is_given(tmp_path, load):
    # vref falls as the square of the load, 100 mV at 1 mA, so the resistance tells the load it ran at
    core = stand_in("\n".join(["Bsource source VSS v=0.59 - 1e5 * i(Vsense) * i(Vsense)", "Vsense source VREF 0",
                               "Rgate gate VSS 1k"]))
    found = spice.figures(run_bench("zout", core, tmp_path, params={"iload": load}), ("zout_ohm",))
    assert found["zout_ohm"] == pytest.approx(2e5 * {"250u": 250e-6, "1m": 1e-3}[load], rel=0.01)


def test_load_prints_nothing_for_a_stuck_core(tmp_path):
    output = run_bench("load", follower_core("0.2"), tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("load_mv_per_ma",))


def test_psrr_of_a_known_filter_at_both_frequencies(tmp_path):
    # 1e-3 of VDD through a 10 kHz low-pass: 60 dB at 100 Hz and 100 dB at 1 MHz
    core = stand_in("\n".join(["Rfilter VDD filtered 1k", f"Cfilter filtered VSS {1 / (2 * math.pi * 1e3 * 1e4)}",
                               "Bref VREF VSS v=0.59 + 1e-3 * v(filtered)", "Rgate gate VSS 1k"]))
    found = spice.figures(run_bench("psrr", core, tmp_path), ("psrr_db", "psrr_1mhz_db"))
    assert found["psrr_db"] == pytest.approx(60 + 10 * math.log10(1 + 0.01 ** 2), abs=0.01)
    assert found["psrr_1mhz_db"] == pytest.approx(60 + 10 * math.log10(1 + 100 ** 2), abs=0.01)


def test_noise_of_a_known_resistor(tmp_path):
    # 1 Mohm and 1.59 pF: thermal noise with its pole at 100 kHz
    resistance, capacitance = 1e6, 1 / (2 * math.pi * 1e6 * 1e5)
    core = stand_in("\n".join(["Vsource source VSS 0.59", f"Rnoisy source VREF {resistance}",
                               f"Cnoisy VREF VSS {capacitance}", "Rgate gate VSS 1k"]))
    found = spice.figures(run_bench("noise", core, tmp_path), ("nv_1khz", "nv_100khz"))
    density = math.sqrt(4 * BOLTZMANN * 300.15 * resistance) * 1e9
    assert found["nv_1khz"] == pytest.approx(density / math.sqrt(1 + 0.01 ** 2), rel=0.01)
    assert found["nv_100khz"] == pytest.approx(density / math.sqrt(2), rel=0.01)


def known_loop():
    """Two poles, 100 Hz and 159 kHz, with 60 dB at dc: the unity-gain frequency and phase margin."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        return 1e3 / (1 + s * 1e6 * 1.59155e-9) / (1 + s * 1e3 * 1e-9)
    low, high = 1e3, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(gain(low)))


def loop_core(bench="loop"):
    # an inverting transconductor into 1 Mohm and 1.59 nF, an output resistance of 1 kohm into 1 nF at the
    # far side of the break, and an ideal follower to vref
    far = {"loop": "GATE", "coreloop": "PG"}[bench]
    inner = ["Rgate gate VSS 1k"] if bench == "coreloop" else []
    return stand_in("\n".join([
        "Vtarget target VSS 0.59", "G1 stage VSS VREF target 1m", "Rstage stage VSS 1meg", "Cstage stage VSS 1.59155n",
        "Bdrive lifted VSS v=v(stage) + 0.59", f"Rout lifted DRIVE 1k", f"Cfar {far} VSS 1n",
        f"Efollow VREF VSS {far} VSS 1", *inner]),
        name=f"bandgap_sf_{bench}", ports=f"VDD VSS VREF DRIVE {far}", skip=("pg",) if bench == "coreloop" else ())


@pytest.mark.parametrize("bench", ["loop", "coreloop"])
def test_loop_of_a_known_two_pole_amplifier(tmp_path, bench):
    ugf, margin = known_loop()
    found = spice.figures(run_bench(bench, loop_core(bench), tmp_path), ("pm_deg", "ugf_khz", "dc_gain_db"))
    assert found["ugf_khz"] == pytest.approx(ugf / 1e3, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert found["dc_gain_db"] == pytest.approx(60, abs=0.1)


def test_loop_sees_positive_feedback_as_no_margin(tmp_path):
    # the same amplifier with its input swapped: the dc loop gain is negative
    core = loop_core().replace("G1 stage VSS VREF target 1m", "G1 VSS stage VREF target 1m")
    output = run_bench("loop", core, tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("pm_deg",))


def recorded(name):
    """A waveform case: time in us and Vref in V, one pair a line."""
    pairs = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            time, value = line.split()
            pairs.append(f"{float(time)}u {float(value)}")
    return "Vrecorded VREF VSS pwl(" + " ".join(pairs) + ")"


def test_loadstep_prints_nothing_for_a_collapsed_reference(tmp_path):
    # after the 1 mA step the recorded reference falls below ground and stays, and it settles quickly
    # there, so only the comparison with the dc value at that load catches it
    core = stand_in("\n".join([recorded("loadstep_collapsed.txt"), "Rgate gate VSS 1k"]))
    output = run_bench("loadstep", core, tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("settle_us",))
    assert "outside 1 %" in output


# the settling time is read on the transient's points, so each form resolves it to its largest step
@pytest.mark.parametrize("form, resolution", [("full", 0.06), ("short", 0.2)])
def test_loadstep_of_known_recoveries(tmp_path, form, resolution):
    # 10 mV down after the first edge with 2 us, 20 mV up after the second with 4 us, and a 0.6 mV
    # peak-to-peak 100 kHz ripple over the last 25 us of the second step
    vref = ("0.59 - 0.01 * (time > 100u) * exp(-(time - 100u) / 2u) + 0.02 * (time > 210u) * exp(-(time - 210u) / 4u)"
            " + 0.3m * (time > 295u) * sin(2 * pi * 1e5 * (time - 295u))")
    found = spice.figures(run_bench("loadstep", follower_core(vref), tmp_path, form=form), ("settle_us", "tail_mv"))
    assert found["settle_us"] == pytest.approx(4 * math.log(0.02 / 0.0059), abs=resolution)
    assert found["tail_mv"] == pytest.approx(0.6, rel=0.01)


def offset_step(fraction):
    """A reference that sits the given fraction low through the 1 mA step, with 1 us edges."""
    low = 0.59 * (1 - fraction)
    return stand_in(f"Vstep VREF VSS pwl(0 0.59 100u 0.59 101u {low} 210u {low} 211u 0.59)\nRgate gate VSS 1k")


def test_loadstep_with_a_step_that_misses_its_dc_value(tmp_path):
    # the reference ends its first step 1.2 % low, just past the band
    output = run_bench("loadstep", offset_step(0.012), tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("settle_us",))


def test_loadstep_just_inside_the_band(tmp_path):
    # 0.9 % low through the step: each step ends inside the band, and from the edge's start the
    # reference is never more than 1 % from the value it ends at
    found = spice.figures(run_bench("loadstep", offset_step(0.009), tmp_path), ("settle_us",))
    assert found["settle_us"] == pytest.approx(0.0, abs=1e-6)
