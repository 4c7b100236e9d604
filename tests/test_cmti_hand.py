import os
import re
import subprocess

import pytest

from conftest import built_bench, figures_in, statements

PULLDOWN = "build/xschem/pulldown_pair.spice"
MIRROR = "build/xschem/pmos_mirror_group.spice"

SLEW_START = 1e-9
SLEW_TIME = 100e-12
STEP = 5.0
VFLOAT = 5.0
COPY_RAIL = 2.5  # copy drain above VSSH

# The junction is about a quarter of the drain capacitance, so the displacement band is kept
# narrower than that. In the copy's subthreshold range 25 % is about 11 mV of Vsg.
DISPLACEMENT_TOLERANCE = 0.10
COPY_TOLERANCE = 0.25

# MODEL HEADER
KIT = "sky130A/libs.tech/combined"
MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def models(process="tt", temperature=27, vfloat=VFLOAT):
    """Model header of one process corner, with vfloat left to the deck when it is None."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    names = [name.replace("tt", process) if name.startswith(("continuous/parameters_fet", "corners")) else name
             for name in MODELS]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *[f".include {pdk}/{KIT}/{name}" for name in names],
        ".option seed=1",
        f".temp {temperature}",
    ]
    if vfloat is not None:
        lines.append(f".param vfloat={vfloat}")
    return "\n".join(lines)


def device(netlist, test):
    found = [line for line in statements(netlist) if line[:1] in "xXmM" and test(line.split())]
    assert len(found) == 1
    return found[0]


def width(line):
    found = {key.lower(): value for key, value in re.findall(r"\b(W|m|mult)=(\S+)", line)}
    return float(found["w"]) * float(found.get("m", 1)) * float(found.get("mult", 1))


def internal(line, model):
    """ngspice name of the kit's transistor inside a cell device placed as xpulldown."""
    return f"@m.xpulldown.{line.split()[0].lower()}.m{model}"


def ngspice(deck, folder, name):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures_in(done.stdout)


def waves(path):
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if row.strip():
            for name, value in zip(names, row.split()):
                columns[name].append(float(value))
    return columns


# SLEW DECK
# Both pulldown gates are held at VSSL and the diode starts from the operating point.
# The reset pulldown's drain sits on VSSH, OUT2 and OUT3 share the copy rail and S2 is on VDDH.
SLEW = """* VSSH slew on the idle set diode at tt, 27 C
{models}
{pulldown}
{mirror}
Vground VSSL 0 0
Vslew VSSH VSSL pwl(0 0 {start} 0 {end} {step})
Vfloat VDDH VSSH {{vfloat}}
Vrail RAIL VSSH {rail}
xpulldown VSSL VSSL DRAIN VSSH VSSL pulldown_pair
Vdisplacement DS DRAIN 0
xmirror DS OUT1 RAIL RAIL VDDH VDDH pmos_mirror_group
Vcopy OUT1 RAIL 0
.control
set wr_singlescale
set wr_vecnames
tran 0.5p {stop} 0 0.5p
let vsg = v(vddh) - v(ds)
let displacement = i(vdisplacement)
let copy = i(vcopy)
wrdata slew.txt v(ds) vsg displacement copy
.endc
.end
"""

# DRAIN CAPACITANCE DECK
CAPACITANCE = """* pulldown drain capacitance at one drain voltage, tt, 27 C
{models}
{pulldown}
Vground VSSL 0 0
Vdrain DRAIN VSSL {drain}
xpulldown VSSL VSSL DRAIN VSSL VSSL pulldown_pair
.control
op
let overlap = {device}[cgdo]
let junction = {device}[capbd]
let intrinsic = {device}[cdd]
print overlap junction intrinsic
.endc
.end
"""

# DIODE DC DECK
DIODE = """* diode device at a fixed Vsg and the copy's Vsd, tt, 27 C
{models}
Vground VSSL 0 0
Vfloat VDDH VSSL {{vfloat}}
Vgate GATE VDDH {gate}
Vcopy DRAIN VSSL {rail}
{diode}
.control
op
let channel = i(vcopy)
print channel
.endc
.end
"""


@pytest.fixture(scope="module")
def cells():
    return built_bench(PULLDOWN), built_bench(MIRROR)


@pytest.fixture(scope="module")
def slew(cells, tmp_path_factory):
    pulldown, mirror = cells
    folder = tmp_path_factory.mktemp("slew")
    deck = SLEW.format(
        models=models(),
        pulldown=pulldown,
        mirror=mirror,
        start=SLEW_START,
        end=SLEW_START + SLEW_TIME,
        step=STEP,
        rail=COPY_RAIL,
        stop=SLEW_START + SLEW_TIME + 0.9e-9,
    )
    ngspice(deck, folder, "slew.sp")
    return waves(folder / "slew.txt")


def before(slew, name):
    """Value at the last sample ahead of the slew."""
    index = max(k for k, time in enumerate(slew["time"]) if time < SLEW_START)
    return slew[name][index]


def test_drain_displacement_is_c_times_dv_dt(cells, slew, tmp_path):
    pulldown, _ = cells
    time, drain, current = slew["time"], slew["v(ds)"], slew["displacement"]
    inside = [k for k, moment in enumerate(time) if SLEW_START < moment < SLEW_START + SLEW_TIME]
    peak = max(inside, key=lambda k: current[k])
    slope = (drain[peak + 1] - drain[peak - 1]) / (time[peak + 1] - time[peak - 1])

    # Capacitance to the static side
    # The operating-point capacitances of the set pulldown are taken at the drain voltage of the
    # peak, with gate, source and body at VSSL: the bias-dependent gate overlap (cgdo), the drain
    # junction (capbd) and the intrinsic drain term (cdd, near zero with the channel off).
    switch = device(pulldown, lambda nets: nets[1] == "DS")
    figures = ngspice(
        CAPACITANCE.format(
            models=models(),
            pulldown=pulldown,
            drain=drain[peak],
            device=internal(switch, "sky130_fd_pr__nfet_g5v0d10v5"),
        ),
        tmp_path,
        "capacitance.sp",
    )
    capacitance = figures["overlap"] + figures["junction"] + figures["intrinsic"]

    assert current[peak] > 0
    assert slope > 0
    assert current[peak] > 1e3 * abs(before(slew, "displacement"))
    assert current[peak] == pytest.approx(capacitance * slope, rel=DISPLACEMENT_TOLERANCE)


def test_mirrored_peak_is_diode_current_at_kicked_vsg(cells, slew, tmp_path):
    _, mirror = cells
    time, vsg, copy = slew["time"], slew["vsg"], slew["copy"]
    after = [k for k, moment in enumerate(time) if moment > SLEW_START]
    vsg_peak = max(vsg[k] for k in after)

    # While Vsg climbs, the copy's own gate-drain overlap draws about 4 uA from the rail into
    # OUT1, against the mirrored sense. The positive peak is taken, which comes once Vsg holds.
    copy_peak = max(copy[k] for k in after)

    diode = device(mirror, lambda nets: nets[1] == nets[2] == "IN")
    copy_device = device(mirror, lambda nets: nets[1] == "OUT1")
    ratio = width(copy_device) / width(diode)

    name, _, _, _, _, parameters = diode.split(None, 5)
    figures = ngspice(
        DIODE.format(
            models=models(),
            gate=-vsg_peak,
            rail=VFLOAT - COPY_RAIL,
            diode=f"{name} DRAIN GATE VDDH VDDH {parameters}",
        ),
        tmp_path,
        "diode.sp",
    )
    expected = figures["channel"] * ratio

    assert vsg_peak > before(slew, "vsg")
    assert copy_peak > 0
    assert expected > 0
    assert copy_peak > 100 * abs(before(slew, "copy"))
    assert copy_peak == pytest.approx(expected, rel=COPY_TOLERANCE)


# JUNCTION COPIES ON THE SCHEMATIC
CMTI = "build/benches/cmti.spice"
BLOCK = "build/xschem/mux_level_shifter.spice"
JUNCTION_TOLERANCE = 0.05
JUNCTION_FLOOR = 1e-15  # C
DIODES = ("set", "reset")

# ss_hot with 6 fF of wire on each pulldown drain. With no wire nothing is forward-biased.
JUNCTION_POINT = {"vdd": 1.6, "vfloat": 4.5, "wire": 6}
HIGH_FALL_REST = 3


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def junction_deck(bench, block):
    """The cmti deck at JUNCTION_POINT, running high_fall_rest alone and integrating both diodes."""
    title, rest = bench.split("\n", 1)
    deck = "\n".join([title, models("ss", 125, vfloat=None), block, rest])
    point = "".join(f"alterparam {name} = {value}\n" for name, value in JUNCTION_POINT.items())
    deck = replaced(deck, "\n.control\n", f"\n.control\n{point}")
    deck = replaced(deck, "\n.param only=0\n", f"\n.param only={HIGH_FALL_REST}\n")

    vectors = {}
    for diode in DIODES:
        vectors[f"{diode}_real"] = f"@m.x1.x{diode}_pmos.xma.msky130_fd_pr__pfet_g5v0d10v5[ibd]"
        vectors[f"{diode}_copy"] = f"@m.x{diode}_junction.msky130_fd_pr__pfet_g5v0d10v5[ibd]"
    deck = replaced(deck, "  save all ", "  save all " + " ".join(vectors.values()) + " ")
    integrals = "".join(
        f"  let {name} = {vector}\n"
        f"  meas tran {name}_charge integ {name} from=$&slew_begin to=$&window_end\n"
        for name, vector in vectors.items()
    )
    deck = replaced(deck, "  write cmti_$names[$case].raw\n", integrals)

    # The figures section reads all 13 histories and is cut.
    head, tail = deck.split("* FIGURES\n")
    return head + tail[tail.index(".endc"):]


def test_junction_copy_matches_the_diode(tmp_path):
    bench = built_bench(CMTI)
    block = built_bench(BLOCK)
    figures = ngspice(junction_deck(bench, block), tmp_path, "junction.sp")

    assert "margin_high_fall_rest_v" in figures

    # Forward charge reads positive. With no wire both read about -7e-21 C of reverse leakage.
    for diode in DIODES:
        real = figures[f"{diode}_real_charge"]
        copy = figures[f"{diode}_copy_charge"]
        assert real > JUNCTION_FLOOR, diode
        assert copy > JUNCTION_FLOOR, diode
        assert copy == pytest.approx(real, rel=JUNCTION_TOLERANCE), diode
