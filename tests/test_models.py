"""Kit model reader: corners, refusals, MIM, res_high_po and MOS bins, and two figures against ngspice."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_hand_calculation import res_high_po_ohms
from wadtile import models

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "interpolator.limits.toml"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_high_po"
TT = models.Corner("tt_room", "tt", 1.8, 27.0)
SS = models.Corner("ss_room", "ss", 1.8, 27.0)
FF = models.Corner("ff_room", "ff", 1.8, 27.0)
# Sizes on a lower width edge and a length edge between two bins
EDGES = ((0.42, 0.15), (1.0, 0.18))
CORNER_TEXT = '[[corner]]\nname = "tt_hot"\nprocess = "tt"\nvdd = 1.8\ntemp = 125\n'


@pytest.fixture(scope="module")
def kit():
    return models.Kit()


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in models.read_corners(LIMITS)}


def copied_kit(folder, kit, changes):
    """A kit root under folder whose continuous/ links every kit file, with changes applied to named copies.

    changes maps a file name to a function of its text, or to None to leave
    the file out.
    """
    continuous = folder / "continuous"
    continuous.mkdir()
    for source in kit.folder.iterdir():
        if source.name not in changes:
            (continuous / source.name).symlink_to(source)
        elif changes[source.name] is not None:
            (continuous / source.name).write_text(changes[source.name](source.read_text()))
    return folder


# Corners

def test_read_corners(corners):
    print(f"{LIMITS.name}: {', '.join(corners)}")
    assert list(corners) == ["tt_hot", "tt_cold", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert corners["tt_hot"] == models.Corner("tt_hot", "tt", 1.8, 125, "nom", "nom")
    assert (corners["ss_cold"].res, corners["ss_cold"].cap, corners["ss_cold"].temp) == ("high", "high", -40)
    assert (corners["ff_hot"].res, corners["ff_hot"].cap) == ("low", "low")


@pytest.mark.parametrize("text, message", [
    pytest.param(CORNER_TEXT.replace("temp = 125\n", "temp = 125\n[[corner"), "garbled limits file", id="garbled"),
    pytest.param('kind = "analog"\n', "has no \\[\\[corner\\]\\] tables", id="no-corners"),
    pytest.param(CORNER_TEXT.replace("temp = 125\n", ""), "corner 1 has no temp", id="no-temp"),
    pytest.param(CORNER_TEXT.replace('"tt"', '"xx"'), "process 'xx'", id="unknown-process"),
    pytest.param(CORNER_TEXT + 'res = "hot"\n', "res 'hot'", id="unknown-res"),
    pytest.param(CORNER_TEXT + 'cap = "nominal"\n', "cap 'nominal'", id="unknown-cap"),
    pytest.param(CORNER_TEXT.replace("1.8", '"1.8"'), "vdd that is not a number", id="text-vdd"),
    pytest.param(CORNER_TEXT + CORNER_TEXT, "tt_hot is named twice", id="twice"),
])
def test_read_corners_refuses(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    print(f"refusal: {message}")
    with pytest.raises(models.ModelError, match=message):
        models.read_corners(path)


def test_read_corners_refuses_a_missing_file(tmp_path):
    with pytest.raises(models.ModelError, match="no limits file"):
        models.read_corners(tmp_path / "missing.toml")


# Kit folder

def test_kit_needs_its_continuous_folder(tmp_path):
    print(f"kit root without continuous/: {tmp_path}")
    with pytest.raises(models.ModelError, match="no continuous model folder"):
        models.Kit(tmp_path)


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(models.ModelError, match="PDK_ROOT is not set"):
        models.Kit()


def test_missing_parameters_file(tmp_path, kit, corners):
    root = copied_kit(tmp_path, kit, {"parameters_res_high.spice": None})
    print(f"kit root without parameters_res_high.spice: {root}")
    with pytest.raises(models.ModelError, match="no model file at .*parameters_res_high.spice"):
        models.Kit(root).resistor(RESISTOR, 5.73, 0.51, corners["ss_hot"])


def test_garbled_parameter_names_its_file_and_line(tmp_path, kit):
    text = (kit.folder / "parameters_cap_nom.spice").read_text()
    line = next(number for number, row in enumerate(text.splitlines(), 1) if "sw_cap_mim_ca" in row)
    root = copied_kit(tmp_path, kit, {"parameters_cap_nom.spice": lambda text: text.replace("{2e-15+", "{2e-15+*")})
    print(f"garbled sw_cap_mim_ca at parameters_cap_nom.spice:{line}")
    with pytest.raises(models.ModelError, match=f"parameters_cap_nom.spice:{line}: unexpected"):
        models.Kit(root).mim(TT)


# Expressions

@pytest.mark.parametrize("text, value", [
    ("{1+2*3}", 7.0),
    ("(1+2)*3", 9.0),
    ("2**3^2", 512.0),
    ("-2**2", -4.0),
    ("sqrt(16)/abs(-2)+min(1,2)+max(1,2)+log(exp(1))", 6.0),
    ("{4.148e-09+corner_factor*1.52e-10} + process_mc_factor*mc_pr_switch*agauss(0,1.5e-09,1)", 4.3e-9),
    ("x*(1+mismatch_factor*mc_mm_switch*agauss(0,1.0,1)/sqrt(x))", 3.0),
])
def test_evaluate(text, value):
    scope = models.Scope({"x": 3.0, **models.SWITCHES})
    result = models.evaluate(models.Value(text, "case.spice", 1), scope)
    print(f"{text} = {result}")
    assert result == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("agauss(0,1,1)", "function agauss is not one of"),
    ("tanh(1)", "function tanh is not one of"),
    ("0.15u", "unexpected 'u'"),
    ("2+*3", "unexpected '\\*'"),
    ("(1+2", "the expression ends too soon"),
    ("y+1", "y is not defined"),
    ("sqrt(-1)", "math domain error"),
    ("1/0", "float division by zero"),
    ("max(1)", "max takes 2 arguments"),
    ("1 ? 2 : 3", "unexpected"),
])
def test_evaluate_refuses(text, message):
    print(f"refusal of {text!r}: {message}")
    with pytest.raises(models.ModelError, match=f"case.spice:7: {message}"):
        models.evaluate(models.Value(text, "case.spice", 7), models.Scope({"x": 3.0}))


def test_self_reference_is_refused():
    scope = models.Scope({"x": models.Value("x+1", "case.spice", 3)})
    with pytest.raises(models.ModelError, match="case.spice:3: x depends on itself"):
        scope.lookup("x")


# MIM and res_high_po

@pytest.mark.parametrize("spread, area, grow", [
    ("nom", 2.0e-15, 0.15),
    ("high", 2.23e-15, 0.245),
    ("low", 1.78e-15, 0.055),
])
def test_mim(kit, spread, area, grow):
    mim = kit.mim(models.Corner(spread, "tt", 1.8, 27.0, cap=spread))
    print(f"cap {spread}: {mim.area_f_per_um2 * 1e15:.6f} fF/um2 times (w + {mim.grow_um:.6f})(l + {mim.grow_um:.6f})")
    assert mim.area_f_per_um2 == pytest.approx(area, rel=1e-6)
    assert mim.grow_um == pytest.approx(grow, rel=1e-6)
    assert mim.capacitance(5.4, 5.4) == pytest.approx(area * (5.4 + grow) ** 2, rel=1e-6)


def test_res_high_po_against_the_hand_formula(kit, corners):
    read = kit.resistor(RESISTOR, 5.73, 0.51, corners["tt_hot"])
    hand = res_high_po_ohms(5.73, 0.51, 125.0)
    print(f"res_high_po 5.73 by 0.51 um at tt_hot: model {read:.4f} ohm, hand {hand:.4f} ohm")
    assert abs(read / hand - 1) <= 0.001


def test_res_high_po_follows_its_corner(kit, corners):
    typical, high, low = (kit.resistor(RESISTOR, 5.73, 0.51, corners[name]) for name in ("tt_hot", "ss_hot", "ff_hot"))
    cold = kit.resistor(RESISTOR, 5.73, 0.51, corners["tt_cold"])
    print(f"res_high_po at 125 C: high {high:.2f}, nom {typical:.2f}, low {low:.2f} ohm; nom at -40 C {cold:.2f} ohm")
    assert low < typical < high and cold < typical


def test_mim_with_a_perimeter_term_is_refused(tmp_path, kit):
    root = copied_kit(tmp_path, kit, {"models_capacitors.spice": lambda text: text.replace(
        "carea = {sw_cap_mim_ca*wc*lc*", "carea = {1e-17*(wc+lc)+sw_cap_mim_ca*wc*lc*")})
    print("cap_mim_m3_1 with 0.01 fF/um of perimeter added")
    with pytest.raises(models.ModelError, match="sky130_fd_pr__cap_mim_m3_1 gives .* not area times"):
        models.Kit(root).mim(TT)


def test_resistor_without_a_model_chain_is_refused(kit):
    print("res_iso_pw, whose one resistor has an r expression and no model card, refused")
    with pytest.raises(models.ModelError, match="do not form one chain of model resistors from r0 to r1"):
        kit.resistor("sky130_fd_pr__res_iso_pw", 2.65, 10.0, TT)


# MOS bins

def test_nfet_bin(kit):
    model = kit.mos(NFET, 1.0, 0.15, TT)
    print(f"{NFET} 1 by 0.15 um at tt: {model.bin}, toxe {model.toxe:.4g} m, vth0 {model.vth0:.4f} V")
    assert model.bin.startswith("nshort_model.")
    assert model.toxe == pytest.approx(4.148e-9, rel=1e-3)
    assert model.cox_f_per_um2 == pytest.approx(3.9 * 8.854e-12 / model.toxe * 1e-12, rel=1e-4)
    assert model.polarity == 1 and model.threshold_v == model.vth0 > 0


def test_pfet_bin_is_signed(kit):
    model = kit.mos(PFET, 1.0, 0.15, TT)
    print(f"{PFET} 1 by 0.15 um at tt: {model.bin}, vth0 {model.vth0:.4f} V, threshold {model.threshold_v:.4f} V")
    assert model.bin.startswith("pshort_model.")
    assert model.polarity == -1 and model.vth0 < 0 and model.threshold_v == -model.vth0


@pytest.mark.parametrize("device, l_um", [(NFET, 0.15), (PFET, 0.15), (NFET_LVT, 0.15), (PFET_LVT, 0.35)])
def test_slow_threshold_above_fast(kit, device, l_um):
    slow, fast = kit.mos(device, 1.0, l_um, SS), kit.mos(device, 1.0, l_um, FF)
    print(f"{device} 1 by {l_um} um: ss {slow.threshold_v:.4f} V, ff {fast.threshold_v:.4f} V")
    assert slow.threshold_v > fast.threshold_v
    assert fast.threshold(125.0) < slow.threshold(125.0)


def test_threshold_falls_with_temperature_and_rises_with_body_bias(kit):
    model = kit.mos(NFET, 1.0, 0.5, TT)
    print(f"{NFET} 1 by 0.5 um: {model.threshold(-40):.4f} V at -40 C, {model.threshold(125):.4f} V at 125 C, "
          f"{model.threshold(27, 0.5):.4f} V at Vsb 0.5 V")
    assert model.threshold(125) < model.threshold(27) < model.threshold(-40)
    assert model.threshold(27, 0.5) > model.threshold(27)


def test_lvt_nfet_under_its_narrowest_bin_is_refused(kit):
    with pytest.raises(models.ModelError, match=f"{NFET_LVT}: no bin of nlowvt_model holds w = 0.3 um, l = 0.15 um"):
        kit.mos(NFET_LVT, 0.3, 0.15, TT)
    print(f"{NFET_LVT} 0.3 by 0.15 um refused, 0.42 by 0.15 um in {kit.mos(NFET_LVT, 0.42, 0.15, TT).bin}")


@pytest.mark.parametrize("device, w_um, l_um, side, edge", [
    (NFET, 1.0, 0.18, "lmin", 0.18),
    (NFET, 1.0, 0.1799, "lmax", 0.18),
    (NFET, 0.42, 0.15, "wmin", 0.42),
    (NFET, 0.5499, 0.15, "wmax", 0.55),
    (PFET_LVT, 1.0, 0.35, "lmin", 0.35),
])
def test_bin_edges(kit, device, w_um, l_um, side, edge):
    model = kit.mos(device, w_um, l_um, TT)
    card = kit.file(models.FETS).subckts[device].models[model.bin]
    limit = float(card.values[side].text) / models.SCALE
    print(f"{device} {w_um} by {l_um} um: {model.bin}, {side} {limit:.4f} um")
    assert limit == pytest.approx(edge, rel=1e-9)


def test_just_under_the_narrowest_bin_is_refused(kit):
    print(f"{NFET} 0.4199 by 0.15 um refused")
    with pytest.raises(models.ModelError, match=f"{NFET}: no bin of nshort_model holds w = 0.4199 um"):
        kit.mos(NFET, 0.4199, 0.15, TT)


def test_unknown_device_is_refused(kit):
    with pytest.raises(models.ModelError, match="no subckt sky130_fd_pr__nfet_99v9"):
        kit.mos("sky130_fd_pr__nfet_99v9", 1.0, 0.15, TT)


# Against ngspice

def ngspice(folder, name, deck):
    """Run one deck in batch mode on one thread in folder and return what it prints."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    print(f"ngspice -b {folder / name}.sp")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, f"ngspice exited {result.returncode}: {result.stderr[-2000:]}"
    return result.stdout


def printed(text, name):
    """The value of one '@device[name] = value' line that ngspice printed."""
    values = re.findall(rf"\[{name}\] = (\S+)", text)
    assert len(values) == 1, f"ngspice printed {len(values)} values of {name}"
    return float(values[0])


def test_gate_and_junction_capacitance_against_ngspice(tmp_path, kit):
    """An nfet_01v8 4 by 0.5 um at tt and 27 C, at vgs = 1.8 V and vds = 0, with ad and pd of a 0.29 um drain.

    Two more devices at bin edges check that the reader picks ngspice's bins.

    ngspice gives less gate capacitance than Cox W L in strong inversion,
    because BSIM4's capMod 2 puts the inversion charge below the oxide, and
    the hand figure leaves that out. The gate agrees within 20 %, the
    junction within 10 %; a factor of 2 or a lost sign fails either.
    """
    width, length, drain = 4.0, 0.5, 0.29
    area, perimeter = width * drain, 2 * (width + drain)
    device = "m.xm1.msky130_fd_pr__nfet_01v8"
    text = ngspice(tmp_path, "capacitance", f"""* gate and drain junction capacitance of one nfet_01v8
.lib "{kit.folder / 'sky130.lib.spice'}" tt
.temp 27
Xm1 d g 0 0 {NFET} w={width} l={length} ad={area} pd={perimeter}
Xm2 d g 0 0 {NFET} w={EDGES[0][0]} l={EDGES[0][1]}
Xm3 d g 0 0 {NFET} w={EDGES[1][0]} l={EDGES[1][1]}
Vg g 0 1.8
Vd d 0 0
.control
op
show {device} : model
show m.xm2.msky130_fd_pr__nfet_01v8 : model
show m.xm3.msky130_fd_pr__nfet_01v8 : model
print @{device}[cgg] @{device}[capbd]
.endc
.end
""")
    model = kit.mos(NFET, width, length, TT)
    gate, junction = printed(text, "cgg"), printed(text, "capbd")
    hand_gate = model.gate_capacitance(width, length)
    hand_junction = model.junction_capacitance(area, perimeter - width, 0.0, width)
    bins = re.findall(r"model\s+xm\d:(\S+)", text)
    read = [model.bin] + [kit.mos(NFET, w_um, l_um, TT).bin for w_um, l_um in EDGES]
    print(f"bins of {width} by {length} um and the edge sizes {EDGES}: ngspice {bins}, reader {read}")
    print(f"gate: ngspice cgg {gate * 1e15:.4f} fF, hand {hand_gate * 1e15:.4f} fF")
    print(f"drain junction at 0 V: ngspice capbd {junction * 1e15:.4f} fF, hand {hand_junction * 1e15:.4f} fF")
    assert bins == read
    assert abs(gate / hand_gate - 1) <= 0.20
    assert abs(junction / hand_junction - 1) <= 0.10


def test_long_lvt_thresholds_against_ngspice(tmp_path, kit):
    """Long lvt devices at ss and 27 C, where the wrapper's delvto is 19 mV (nfet) and -90 mV (pfet).

    A long channel leaves out little of BSIM4's threshold, so 20 mV holds,
    and a delvto lost or of the wrong sign fails.
    """
    text = ngspice(tmp_path, "threshold", f"""* threshold of long lvt devices at ss
.lib "{kit.folder / 'sky130.lib.spice'}" ss
.temp 27
Xn 0 vdd 0 0 {NFET_LVT} w=7 l=8
Xp vdd 0 vdd vdd {PFET_LVT} w=7 l=8
Vdd vdd 0 1.8
.control
op
print @m.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
.endc
.end
""")
    simulated = re.findall(r"@m\.x[np]\.\w+\[vth\] = (\S+)", text)
    assert len(simulated) == 2, f"ngspice printed {len(simulated)} thresholds"
    for device, value in zip((NFET_LVT, PFET_LVT), simulated):
        hand = kit.mos(device, 7.0, 8.0, SS).threshold(27.0)
        print(f"{device} 7 by 8 um at ss: ngspice vth {float(value):.4f} V, hand {hand:.4f} V")
        assert abs(abs(float(value)) - hand) <= 0.020
