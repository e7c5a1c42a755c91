from pathlib import Path

import pytest

import spice
from test_dynamic_benches import standalone

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parents[1] / "blocks/bandgap/benches"
BOUND = 50e-6


def read_table(path):
    """The names and the points of a recorded sweep: '#' lines, a line of names, then one line a point."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    names = lines[0].split()
    points = [[float(value) for value in line.split()] for line in lines[1:]]
    if any(len(point) != len(names) for point in points):
        raise ValueError(f"{path}: a line does not hold one value for each of {len(names)} names")
    return names, points


def write_raw(path, names, points):
    """An ASCII raw file as ngspice writes it, which its load command reads back."""
    head = ["Title: recorded sweep", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    body = [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for index, name in enumerate(names)]
    values = []
    for count, point in enumerate(points):
        values.append(f" {count}\t{point[0]:.15e}")
        values.extend(f"\t{value:.15e}" for value in point[1:])
        values.append("")
    Path(path).write_text("\n".join(head + body + ["Values:"] + values) + "\n")
    return Path(path)


def recording(name, folder):
    return write_raw(folder / f"{name}.raw", *read_table(CASES / f"{name}.txt"))


def alternated(path, node, amplitude, folder):
    """The working sweep with +-amplitude added to one node on alternate points, which bends it by four times
    the amplitude between neighbouring points."""
    names, points = read_table(CASES / "sweep_working.txt")
    column = names.index(node)
    for count, point in enumerate(points):
        point[column] += amplitude if count % 2 else -amplitude
    return write_raw(folder / path, names, points)


def choice(recording, folder, points=5, gate=1, scale="1"):
    """The branch part of the benches, run by ngspice on recorded vectors alone over the last points."""
    part = standalone.render.render((BENCHES / "branch.part").read_text(), {"gate": "xdut.gate", "bend_scale": scale})
    # batch mode fails a deck that simulates nothing, though the part reads only the recording
    deck = "\n".join(["branch part on a recorded sweep", "Rnone none 0 1", ".control", "op", f"load {recording}",
                      "let branch_end = length(v(vref)) - 1", f"let branch_start = branch_end - {points - 1}",
                      f"let gate_checked = {gate}",
                      part, 'echo "branch = $branch"', ".endc", ".end", ""])
    return spice.figures(spice.run(deck, folder), ("branch",))["branch"]


def test_the_recorded_alternating_sweep_is_off_one_branch(tmp_path):
    assert choice(recording("sweep_alternating", tmp_path), tmp_path / "run") == 0


def test_the_recorded_working_sweep_is_on_one_branch(tmp_path):
    assert choice(recording("sweep_working", tmp_path), tmp_path / "run") == 1


@pytest.mark.parametrize("node", ["v(vref)", "v(xdut.gate)"])
def test_a_bend_just_past_the_bound_is_off_one_branch(tmp_path, node):
    assert choice(alternated("past.raw", node, 1.05 * BOUND / 4, tmp_path), tmp_path / "run") == 0


@pytest.mark.parametrize("node", ["v(vref)", "v(xdut.gate)"])
def test_a_bend_just_inside_the_bound_is_on_one_branch(tmp_path, node):
    assert choice(alternated("inside.raw", node, 0.95 * BOUND / 4, tmp_path), tmp_path / "run") == 1


def tempco_scale(form):
    render = standalone.render
    table = dict(render.fields("sf", form), loop_subckt="", coreloop_subckt="")
    return render.bench_table("tempco.sp", table)["bend_scale"]


@pytest.mark.parametrize("form", ["full", "short"])
@pytest.mark.parametrize("factor, branch", [(1.05, 0), (0.95, 1)])
def test_the_bound_of_the_temperature_sweep_follows_its_step(tmp_path, form, factor, branch):
    # the bend of a smooth sweep grows with the square of its step
    step = float(standalone.render.FORMS[form]["tempco_step"])
    scale = tempco_scale(form)
    assert float(scale) == pytest.approx((step / 0.25) ** 2)
    amplitude = factor * BOUND * float(scale) / 4
    assert choice(alternated("bend.raw", "v(vref)", amplitude, tmp_path), tmp_path / "run", scale=scale) == branch


def test_the_gate_is_left_out_under_a_changing_load(tmp_path):
    assert choice(alternated("past.raw", "v(xdut.gate)", 1.05 * BOUND / 4, tmp_path), tmp_path / "run", gate=0) == 1


def test_a_missing_recording_gives_no_choice(tmp_path):
    with pytest.raises(spice.SpiceError):
        choice(tmp_path / "absent.raw", tmp_path / "run")


def test_a_garbled_raw_file_gives_no_choice(tmp_path):
    text = recording("sweep_alternating", tmp_path).read_text()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text[:len(text) // 3].replace("\t5.", "\tfive."))
    with pytest.raises(spice.SpiceError):
        choice(garbled, tmp_path / "run")


def test_a_garbled_recording_fails(tmp_path):
    lines = (CASES / "sweep_working.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:10] + [lines[10].rsplit(" ", 1)[0]] + lines[11:]))
    with pytest.raises(ValueError):
        read_table(tmp_path / "short.txt")
