import os
import subprocess

import pytest

from conftest import CASES, FIGURE, ROOT

SCRIPT = ROOT / "easel" / "stress.py"
NETLIST = CASES / "stress_pair.spice"
EXTRACTED = CASES / "stress_extracted.spice"

# Pulsed nets of the stand-in, with vdd held at its level
PULSES = ("dl", "gl", "dr", "gr", "p", "gp", "td", "tg", "tb")


def parameters(levels):
    """.param values for levels given as {net: (volts, ns)}, with vdd as plain volts."""
    values = {"vdd": levels.get("vdd", 0)}
    for net in PULSES:
        volts, ns = levels.get(net, (0, 1))
        values[net] = volts
        values[f"{net}_at"] = f"{ns}n"
    return values


def simulate(folder, runs, ascii=(), sources="stress_pair_sources.spice"):
    """Write run.sp and run it, one transient and raw file for each (name, levels) in runs."""
    title, bench = (CASES / "stress_bench.spice").read_text().split("\n", 1)
    first = parameters(runs[0][1])
    control = [".control"]
    for index, (name, levels) in enumerate(runs):
        if index:
            control += [f"alterparam {key}={value}" for key, value in parameters(levels).items()]
            control.append("reset")
        control.append("tran 10p 5n")
        control.append(f"set filetype={'ascii' if name in ascii else 'binary'}")
        control.append(f"write {name}")
    control += [".endc", ".end"]
    deck = "\n".join([
        title,
        ".param " + " ".join(f"{key}={value}" for key, value in first.items()),
        (CASES / sources).read_text(),
        bench,
        *control,
    ])
    (folder / "run.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    for name, _ in runs:
        assert (folder / name).is_file()


def stress(folder, netlist=NETLIST, options=(), environment=None):
    """Run the script as signoff does, from the project's root, and split its output."""
    arguments = ["python3", str(SCRIPT), *([str(netlist)] if netlist else []), *options]
    if environment is None:
        arguments += ["--folder", str(folder)]
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=30,
                          env={**os.environ, **(environment or {})})
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    notes = {line.split(":")[0]: line for line in done.stdout.splitlines() if "=" not in line}
    return done.returncode, figures, notes, done.stdout


def assert_failed(result):
    status, figures, _, output = result
    assert status != 0
    assert figures == {}
    assert "=" not in output
    assert len(output.strip().splitlines()) == 1


# WORST DEVICE
@pytest.mark.parametrize("device", ["left", "right"])
@pytest.mark.parametrize("raw", ["one.raw", "two.raw"])
def test_worse_device_is_named_in_any_order(tmp_path, device, raw):
    # 9.5 V on the chosen device in the chosen raw file. The other file's worst, 9.0 V, is on the other device.
    other = {"left": "right", "right": "left"}[device]
    drains = {"left": "dl", "right": "dr"}
    levels = {"one.raw": {}, "two.raw": {}}
    other_raw = "two.raw" if raw == "one.raw" else "one.raw"
    times = {("one.raw", "left"): 1, ("one.raw", "right"): 2, ("two.raw", "left"): 3, ("two.raw", "right"): 4}
    for name, which, volts in [(raw, device, 9.5), (raw, other, 7.0), (other_raw, device, 8.0), (other_raw, other, 9.0)]:
        levels[name][drains[which]] = (volts, times[name, which])
    simulate(tmp_path, [("one.raw", levels["one.raw"]), ("two.raw", levels["two.raw"])])

    status, figures, notes, _ = stress(tmp_path)
    assert status == 0
    assert figures["drain_stress_margin_v"] == pytest.approx(1.0, abs=1e-3)
    assert notes["drain stress"] == (f"drain stress: x1.x{device}.xmn drain to source 9.500 V "
                                     f"in {raw} at {times[raw, device]}.00 ns")


def test_gate_to_drain_counts_as_drain_stress(tmp_path):
    simulate(tmp_path, [("one.raw", {"dl": (6.0, 3), "gl": (-4.0, 3), "dr": (8.0, 2)})])
    status, figures, notes, _ = stress(tmp_path)
    assert status == 0
    assert figures["drain_stress_margin_v"] == pytest.approx(0.5, abs=1e-3)
    assert notes["drain stress"] == "drain stress: x1.xleft.xmn gate to drain 10.000 V in one.raw at 3.00 ns"


# RATINGS
@pytest.mark.parametrize("margin, levels, expected", [
    ("drain", {"dl": (10.52, 1)}, -0.02),
    ("drain", {"dl": (10.48, 1)}, 0.02),
    ("drain", {"gl": (-10.52, 1)}, -0.02),
    ("drain", {"gl": (-10.48, 1)}, 0.02),
    ("drain", {"gp": (10.52, 1)}, -0.02),
    ("drain", {"gp": (10.48, 1)}, 0.02),
    ("gate", {"vdd": 5.0, "gp": (-0.52, 2)}, -0.02),
    ("gate", {"vdd": 5.0, "gp": (-0.48, 2)}, 0.02),
    ("gate", {"td": (1.97, 1)}, -0.02),
    ("gate", {"td": (1.93, 1)}, 0.02),
])
def test_margin_at_the_rating(tmp_path, margin, levels, expected):
    simulate(tmp_path, [("one.raw", levels)])
    status, figures, _, _ = stress(tmp_path)
    assert status == 0
    assert figures[f"{margin}_stress_margin_v"] == pytest.approx(expected, abs=1e-3)


def test_thin_oxide_bulk_pair_is_caught(tmp_path):
    # Every pair within 1.95 V except drain to bulk (2.2 V)
    simulate(tmp_path, [("one.raw", {"td": (1.2, 2), "tg": (1.0, 2), "tb": (-1.0, 2)})])
    status, figures, notes, _ = stress(tmp_path)
    assert status == 0
    assert figures["gate_stress_margin_v"] == pytest.approx(-0.25, abs=1e-3)
    assert notes["gate stress"] == "gate stress: x1.xlogic.xmt drain to bulk 2.200 V in one.raw at 2.00 ns"


def test_thick_gate_to_source_is_held_to_5v5(tmp_path):
    # 6 V gate to source on the PMOS, and 5 V drain to source from its drain at 0
    simulate(tmp_path, [("one.raw", {"vdd": 5.0, "gp": (-1.0, 3)})])
    status, figures, notes, _ = stress(tmp_path)
    assert status == 0
    assert figures["gate_stress_margin_v"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["drain_stress_margin_v"] == pytest.approx(5.5, abs=1e-3)
    assert notes["gate stress"] == "gate stress: x1.xmp gate to source 6.000 V in one.raw at 3.00 ns"


# Gate 5.6 V or 5.4 V above one diffusion of the NMOS, or below one of the PMOS, with the other at the gate.
# The thin-oxide device, idle, holds the gate margin at 1.95 V.
@pytest.mark.parametrize("volts, expected", [(5.6, -0.1), (5.4, 0.1)])
@pytest.mark.parametrize("device, pair, levels", [
    ("xleft.xmn", "gate to drain", lambda volts: {"dl": (-volts, 2)}),
    ("xleft.xmn", "gate to source", lambda volts: {"gl": (volts, 2), "dl": (volts, 2)}),
    ("xmp", "gate to drain", lambda volts: {"p": (volts, 2)}),
    ("xmp", "gate to source", lambda volts: {"vdd": volts}),
], ids=["nmos drain", "nmos source", "pmos drain", "pmos source"])
def test_thick_gate_is_held_to_5v5_against_either_diffusion(tmp_path, device, pair, levels, volts, expected):
    simulate(tmp_path, [("one.raw", levels(volts))])
    status, figures, notes, _ = stress(tmp_path)
    assert status == 0
    assert figures["gate_stress_margin_v"] == pytest.approx(expected, abs=1e-3)
    assert notes["gate stress"].startswith(f"gate stress: x1.{device} {pair} {volts:.3f} V ")


@pytest.mark.parametrize("device, levels", [
    ("xleft.xmn", {"gl": (-6.0, 2)}),
    ("xmp", {"gp": (6.0, 2)}),
], ids=["nmos", "pmos"])
def test_thick_gate_turned_off_counts_as_drain_stress(tmp_path, device, levels):
    # Both diffusions 6 V on the off side of the gate, with no voltage between them
    simulate(tmp_path, [("one.raw", levels)])
    status, figures, notes, _ = stress(tmp_path)
    assert status == 0
    assert figures["gate_stress_margin_v"] == pytest.approx(1.95, abs=1e-3)
    assert figures["drain_stress_margin_v"] == pytest.approx(4.5, abs=1e-3)
    assert notes["drain stress"].startswith(f"drain stress: x1.{device} gate to ")


@pytest.mark.parametrize("levels", [
    {"dl": (-5.6, 2)},
    {"gl": (5.6, 2), "dl": (5.6, 2)},
    {"gl": (-6.0, 2), "dl": (3.0, 3)},
    {"dl": (9.0, 2), "gl": (4.0, 3)},
    {"p": (5.7, 2), "gp": (7.0, 3)},
    {"vdd": 5.0, "gp": (-0.6, 2), "p": (9.0, 3)},
], ids=["nmos gate over drain", "nmos gate over source", "nmos gate under", "nmos drain high",
        "pmos gate under drain", "pmos gate under source"])
def test_swapped_diffusions_give_the_same_figures(tmp_path, levels):
    simulate(tmp_path, [("one.raw", levels)])
    swapped = tmp_path / "swapped.spice"
    text = NETLIST.read_text()
    for old, new in [("XMN D G S VSS ", "XMN S G D VSS "), ("XMP P GP VDD VDD ", "XMP VDD GP P VDD ")]:
        assert old in text
        text = text.replace(old, new)
    swapped.write_text(text)

    results = [stress(tmp_path, netlist) for netlist in (NETLIST, swapped)]
    for status, figures, _, _ in results:
        assert status == 0
        assert set(figures) == {"drain_stress_margin_v", "gate_stress_margin_v"}
    assert results[0][1] == pytest.approx(results[1][1], abs=1e-4)
    named = [{margin: notes[margin].split()[2] for margin in ("drain stress", "gate stress")}
             for _, _, notes, _ in results]
    assert named[0] == named[1]


def test_ascii_raw_reads_as_binary(tmp_path):
    levels = {"dl": (9.0, 1), "vdd": 5.0, "gp": (-0.3, 2), "tb": (-1.5, 4)}
    outputs = []
    for form in ("binary", "ascii"):
        folder = tmp_path / form
        folder.mkdir()
        simulate(folder, [("one.raw", levels)], ascii=["one.raw"] if form == "ascii" else [])
        status, _, _, output = stress(folder)
        assert status == 0
        outputs.append(output)
    assert outputs[0] == outputs[1]


# EXTRACTED NETLIST
def test_extracted_netlist_is_read_from_the_run_folder(tmp_path):
    # Magic writes the left NMOS with its diffusions the other way round, so DL at 9.1 V is the one called source.
    # The right NMOS has its source on the VSS port itself, which the bench grounds.
    simulate(tmp_path, [("one.raw", {"dl": (9.1, 2), "gr": (5.3, 4), "dr": (0.3, 4)})],
             sources="stress_extracted_sources.spice")
    (tmp_path / "cells.spice").write_text(EXTRACTED.read_text())
    status, figures, notes, _ = stress(tmp_path, None, environment={"SIGNOFF_DIR": str(tmp_path)})
    assert status == 0
    assert figures["drain_stress_margin_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["gate_stress_margin_v"] == pytest.approx(0.2, abs=1e-3)
    assert notes["drain stress"].startswith("drain stress: x1.x0 ")
    assert notes["gate stress"] == "gate stress: x1.x1 gate to source 5.300 V in one.raw at 4.00 ns"


@pytest.mark.parametrize("levels", [
    {"dl": (9.1, 2), "gl": (-0.4, 2)},
    {"gl": (5.45, 2), "dr": (-2.0, 3), "gr": (-6.5, 3)},
    {"vdd": 5.0, "gp": (-0.3, 2), "p": (-4.0, 3)},
    {"td": (1.0, 2), "tg": (-0.5, 2), "tb": (-0.9, 2)},
], ids=["left", "right", "pmos", "thin"])
def test_extracted_netlist_agrees_with_the_schematic(tmp_path, levels):
    figures = {}
    for form, sources, netlist in [("schematic", "stress_pair_sources.spice", NETLIST),
                                   ("extracted", "stress_extracted_sources.spice", EXTRACTED)]:
        folder = tmp_path / form
        folder.mkdir()
        simulate(folder, [("one.raw", levels)], sources=sources)
        status, figures[form], _, _ = stress(folder, netlist)
        assert status == 0
    assert figures["extracted"] == pytest.approx(figures["schematic"], abs=1e-3)


@pytest.mark.parametrize("old, new", [
    ("Cw1 DL__label1xt1 DR__label3xt2 4.62838e-17", "Dw1 DL__label1xt1 DR__label3xt2 4.62838e-17"),
    ("Cw1 DL__label1xt1 DR__label3xt2 4.62838e-17", "M1 DL__label1xt1 GL DR__label3xt2 VSS nmos"),
    ("Rw5 VDD VDD__label5xt2 1.3127", "Rw5 VDD VDD__label5xt2"),
    ("C0 VDD VSS 1.2e-15", ".param scale=1"),
    ("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_unknown "),
    ("X1 DR__label3xt2 gr__a_n589_n5965t8 VSS ", "X1 DR__label3xt2 gr__a_n589_n5965t8 "),
], ids=["diode", "mosfet", "resistor without value", "dot line", "unknown model", "three nodes"])
def test_garbled_extracted_netlist_fails(tmp_path, old, new):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)})], sources="stress_extracted_sources.spice")
    text = EXTRACTED.read_text()
    assert old in text
    (tmp_path / "cells.spice").write_text(text.replace(old, new, 1))
    assert_failed(stress(tmp_path, None))


# CHECKS THAT CANNOT RUN
def test_no_raw_file_fails(tmp_path):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)})])
    (tmp_path / "one.raw").unlink()
    assert_failed(stress(tmp_path))


@pytest.mark.parametrize("raw, damage", [
    ("one.raw", lambda data: data[:len(data) // 2]),
    ("two.raw", lambda data: data[:len(data) // 2]),
    ("one.raw", lambda data: data[:300]),
    ("one.raw", lambda data: data + b"junk"),
    ("one.raw", lambda data: data.replace(b"No. Points:", b"No. Pints:")),
    ("two.raw", lambda data: data.replace(b"0.000000000000000e+00", b"0.00000000000000xe+00", 1)),
], ids=["binary cut", "ascii cut", "header cut", "junk after data", "no point count", "bad number"])
def test_truncated_or_garbled_raw_fails(tmp_path, raw, damage):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)}), ("two.raw", {"dr": (6.0, 1)})], ascii=["two.raw"])
    path = tmp_path / raw
    path.write_bytes(damage(path.read_bytes()))
    assert_failed(stress(tmp_path))


def test_missing_deck_fails(tmp_path):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)})])
    (tmp_path / "run.sp").unlink()
    assert_failed(stress(tmp_path))


def test_deck_without_an_instance_fails(tmp_path):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)})])
    deck = tmp_path / "run.sp"
    lines = deck.read_text().splitlines()
    deck.write_text("\n".join(line for line in lines if not line.startswith("x1 ")) + "\n")
    assert_failed(stress(tmp_path))


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_pr__nfet_01v8 ", "nokit_nfet_01v8 "),
    ("xlogic VSS stress_logic", "xlogic VSS stress_missing"),
    ("xright DR GR VSS stress_half", "xright DR GR stress_half"),
    ("nrd='0.29 / W'", "nrd='0.29 / W"),
    (".ends stress_half", ""),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)})])
    text = NETLIST.read_text()
    assert old in text
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text.replace(old, new, 1))
    assert_failed(stress(tmp_path, netlist))


def test_missing_netlist_fails(tmp_path):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)})])
    assert_failed(stress(tmp_path, tmp_path / "absent.spice"))


@pytest.mark.parametrize("environment", [None, "SIGNOFF_DIR"])
def test_run_folder_without_cells_fails(tmp_path, environment):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)})])
    result = stress(tmp_path, None, environment={environment: str(tmp_path)} if environment else None)
    assert_failed(result)
    assert "cells.spice" in result[3]


def test_net_without_a_vector_fails(tmp_path):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)})])
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(NETLIST.read_text().replace("XMT D G VSS B ", "XMT D G VSS BX "))
    assert_failed(stress(tmp_path, netlist))


# RAW FILE REMOVAL
def test_remove_deletes_raws_after_a_good_read(tmp_path):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)}), ("two.raw", {"dr": (6.0, 1)})])
    relative = NETLIST.relative_to(ROOT)
    status, figures, _, _ = stress(tmp_path, relative, ["--remove"], environment={"SIGNOFF_DIR": str(tmp_path)})
    assert status == 0
    assert figures["drain_stress_margin_v"] == pytest.approx(4.5, abs=1e-3)
    assert list(tmp_path.glob("*.raw")) == []


def test_remove_keeps_raws_on_failure(tmp_path):
    simulate(tmp_path, [("one.raw", {"dl": (5.0, 1)}), ("two.raw", {"dr": (6.0, 1)})])
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(NETLIST.read_text().replace("XMT D G VSS B ", "XMT D G VSS BX "))
    assert_failed(stress(tmp_path, netlist, ["--remove"]))
    assert sorted(raw.name for raw in tmp_path.glob("*.raw")) == ["one.raw", "two.raw"]
