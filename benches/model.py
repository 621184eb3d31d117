"""Model bench: the filter model's parameters from block runs at one corner, and its cutoff against the transistors'.

Runs as a signoff command bench. The integrating capacitors, their rppd and the wire loads are the design's
sizes, held here and evaluated as kit devices at the corner. They are not read from jamgm_afe, so a slip
in the front end's netlist shows up as a disagreement.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import blocks, freq  # noqa: E402
from meas.wrdata import MeasureError, read_wrdata  # noqa: E402

OSDI = ROOT / "build" / "model" / "jamgm_filter.osdi"
PARAMETERS = "jamgm_filter.model"

# Sizes of the design, per side
DESIGN = {
    "c1": "cap_cmim w=19.8u l=19.8u m=1",
    "r1": "rppd w=2e-6 l=0.6e-6 m=1 b=0",
    "c2": "cap_cmim w=12.52u l=12.52u m=1",
    "r2": "rppd w=2e-6 l=1.6e-6 m=1 b=0",
    "cwire1": "cparasitic C=12f",
    "cwire2": "cparasitic C=15f",
}

# Small-signal figures are read where the cells' own poles are still far off, and the lag where the
# cutoff is formed. The ac analysis steps from one to the other in two equal steps, so both are points
# of it (ngspice gives a single point for two).
LOW = 1e6
CUTOFF = 150e6
# The curves are fitted to fifth order up to the differential peak of the largest long record (400 mVpp).
# The doublet's curve has higher terms, and a wider fit folds them into g3 and g5: fitted out to 0.4 V
# the model's THD at 200 mVpp missed the transistors' by up to 9 dB (ff_cold, ff_hot).
PEAK = 0.2
ORDER = 5

BLOCKS = """* Jamgm model: block characterisation
.include {header}
.include {netlist}

* bias as in jamgm_afe
Vavdd avdd 0 {{vdd}}
Ven en 0 {{dvdd}}
Vhold hold 0 0
Vprecharge precharge 0 0
Xref avdd 0 en en_a enb_a vcm nbias pbias jamgm_ref
Xgen2 avdd 0 en_a vt nbias jamgm_ptcbvg_a
Xgen3 avdd 0 en_a vt nbias jamgm_ptcbvg_b
Ecm cm 0 vcm 0 1

* transconductor, inputs driven and outputs held at the node CM
Vgip gip cm dc 0 ac 0.5
Egin gin cm gip cm -1
Vgop gop cm 0
Vgon gon cm 0
Xgm avdd 0 gip gin gop gon vt vt en_a jamgm_gm

* transconductor, outputs driven and inputs held
Vrop rop cm dc 0 ac 0.5
Vron ron cm dc 0 ac -0.5
Xgmo avdd 0 cm cm rop ron vt vt en_a jamgm_gm

* two more cells on the tail line, as in the filter
Xgml1 avdd 0 cm cm cm cm vt vt en_a jamgm_gm
Xgml2 avdd 0 cm cm cm cm vt vt en_a jamgm_gm

* buffer with its ADC load, driven at the input along with the transconductor
Ebip bip cm gip cm 1
Ebin bin cm gip cm -1
Xbuf avdd 0 bip bin bop bon nbias jamgm_buf
Cbp bop 0 250f
Cbn bon 0 250f

* buffer driven at the output, inputs held
Vzip zip cm 0
Vzin zin cm 0
Xbufz avdd 0 zip zin zop zon nbias jamgm_buf
Izp 0 zop dc 0 ac 0.5
Izn 0 zon dc 0 ac -0.5

* CMFB on a node pair whose CM it sets itself; the 1 Gohm only gives the CM node a DC path
Vnp np nm dc 0 ac 0.5
Vnn nn nm dc 0 ac -0.5
Rnm nm cm 1g
Xcmfb avdd 0 np nn np nn vcm nbias pbias enb_a hold en_a precharge jamgm_cmfb

* hold switch off
Vhp hp cm dc 0 ac 0.5
Vhn hn cm dc 0 ac -0.5
Xhold avdd 0 hold hp hn enb_a jamgm_hold

* integrating capacitors with their rppd, and the wire loads, at the design's sizes
Vc1 c1 cm dc 0 ac 1
XR1 c1 c1t 0 {r1}
XC1 c1t 0 {c1}
Vc2 c2 cm dc 0 ac 1
XR2 c2 c2t 0 {r2}
XC2 c2t 0 {c2}
Vw1 w1 cm dc 0 ac 1
XW1 w1 0 {cwire1}
Vw2 w2 cm dc 0 ac 1
XW2 w2 0 {cwire2}

.control
set wr_singlescale
set wr_vecnames
op
let vcm_v = v(vcm)
let vt_v = v(vt)
let cmfb_cm_v = v(nm)
echo "op vcm_v = $&vcm_v"
echo "op vt_v = $&vt_v"
echo "op cmfb_cm_v = $&cmfb_cm_v"

* the sweep drives each input by half the differential voltage
dc Vgip {half_low} {half_high} {half_step}
let iod = i(Vgop) - i(Vgon)
let vbod = v(bop) - v(bon)
wrdata blocks_dc.txt iod vbod
destroy all

ac lin 3 {low} {cutoff}
let gm = i(Vgop) - i(Vgon)
let yin = -2 * i(Vgip)
let yout = -2 * i(Vrop)
let hbuf = v(bop) - v(bon)
let ybin = -2 * i(Ebip)
let ybout = 1 / v(zop) / 2
let ybgs = i(Vzip) / v(zop)
let ycmfb = -2 * i(Vnp)
let yhold = -2 * i(Vhp)
let yc1 = -i(Vc1)
let yc2 = -i(Vc2)
let yw1 = -i(Vw1)
let yw2 = -i(Vw2)
wrdata blocks_ac.txt gm yin yout hbuf ybin ybout ybgs ycmfb yhold yc1 yc2 yw1 yw2
.endc
.end
"""

MODEL_AC = """* Jamgm model: ac of the Verilog-A filter, source to ADC input
.include {parameters}
Nfilter inp inn outp outn jamgm
Rsp sp inp 100
Rsn sn inn 100
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5

.control
pre_set num_threads=1
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac dec 40 1e6 3e9
let h = v(outp, outn)
wrdata model_ac.txt h
.endc
.end
"""


class ModelError(Exception):
    pass


def run(folder, deck_name, text):
    """Run one ngspice deck in folder; any error or a non-zero exit fails the bench."""
    (folder / deck_name).write_text(text)
    log = folder / deck_name.replace(".sp", ".log")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^Error|error:|failed", output, re.M | re.I):
        raise ModelError(f"ngspice failed on {deck_name} (exit {result.returncode}), see {log}")
    return output


def operating_point(output):
    values = dict(re.findall(r"^op (\w+) = (\S+)$", output, re.M))
    if set(values) != {"vcm_v", "vt_v", "cmfb_cm_v"}:
        raise ModelError(f"operating point lines missing (have {sorted(values)})")
    try:
        values = {name: float(value) for name, value in values.items()}
    except ValueError as error:
        raise ModelError(f"garbled operating point: {error}") from None
    if abs(values["cmfb_cm_v"] - values["vcm_v"]) > 0.05:
        raise ModelError(f"the CMFB fixture settles {values['cmfb_cm_v']:.3f} V against vcm {values['vcm_v']:.3f} V")
    return values


def parameters(ac, dc):
    """The model's parameters from the block runs."""
    f = ac.scale
    gm_low = blocks.at_frequency(f, ac.complex("gm"), LOW)
    lag = blocks.lag_deg(f, ac.complex("gm"), CUTOFF)
    if abs(blocks.lag_deg(f, ac.complex("gm"), LOW)) > 5:
        raise ModelError("transconductor phase is off at low frequency: wrong sign or bias")
    coefficients = blocks.odd_curve(dc.scale * 2, dc.real("iod"), order=ORDER)

    values = {"gm": abs(gm_low), "g3": coefficients[1], "g5": coefficients[2],
              "f_mirror": blocks.twin_pole(lag, CUTOFF)}
    values["gout"], values["cout"] = blocks.shunt(f, ac.complex("yout"), LOW)
    _, values["cin"] = blocks.shunt(f, ac.complex("yin"), LOW)

    values["r1"], values["c1"] = blocks.series_rc(f, ac.complex("yc1"), CUTOFF)
    values["r2"], values["c2"] = blocks.series_rc(f, ac.complex("yc2"), CUTOFF)
    _, values["cwire1"] = blocks.shunt(f, ac.complex("yw1"), LOW)
    _, values["cwire2"] = blocks.shunt(f, ac.complex("yw2"), LOW)
    values["gcmfb"], values["ccmfb"] = blocks.shunt(f, ac.complex("ycmfb"), LOW)
    _, values["chold"] = blocks.shunt(f, ac.complex("yhold"), LOW)

    values.update(blocks.follower(
        (f, ac.complex("hbuf")), (f, ac.complex("ybout")), (f, ac.complex("ybgs")), (f, ac.complex("ybin")), LOW))
    values["cload"] = 250e-15

    # each side of the buffer follows its own node, so a side's curve is the differential one at twice the voltage
    buffer_curve = blocks.odd_curve(dc.scale * 2, dc.real("vbod"), order=ORDER)
    values["abuf3"] = 4 * buffer_curve[1]
    values["abuf5"] = 16 * buffer_curve[2]

    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return values, lag


def model_card(values):
    fields = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return f"* Written by benches/model.py from the block runs at one corner\n.model jamgm jamgm_filter {fields}\n"


# Printed names and scales
UNITS = {
    "gm": ("gm_us", 1e6), "g3": ("g3_ua_v3", 1e6), "g5": ("g5_ua_v5", 1e6), "f_mirror": ("f_mirror_mhz", 1e-6),
    "gout": ("gout_us", 1e6), "cout": ("cout_ff", 1e15), "cin": ("cin_ff", 1e15),
    "c1": ("c1_ff", 1e15), "r1": ("r1_ohm", 1), "c2": ("c2_ff", 1e15), "r2": ("r2_ohm", 1),
    "cwire1": ("cwire1_ff", 1e15), "cwire2": ("cwire2_ff", 1e15),
    "gcmfb": ("gcmfb_us", 1e6), "ccmfb": ("ccmfb_ff", 1e15), "chold": ("chold_ff", 1e15),
    "abuf": ("abuf", 1), "abuf3": ("abuf3_per_v2", 1), "abuf5": ("abuf5_per_v4", 1), "gbuf": ("gbuf_us", 1e6), "cgs_buf": ("cgs_buf_ff", 1e15),
    "cgd_buf": ("cgd_buf_ff", 1e15), "cout_buf": ("cout_buf_ff", 1e15), "cload": ("cload_ff", 1e15),
}


def transistor_deck(header, netlist):
    """The ac bench's deck, with the corner's header and cells included."""
    text = (ROOT / "benches" / "ac.sp").read_text().replace("$ROOT", str(ROOT))

    # the model is compared at the corner's own supply, so the supply sweep is left out
    main, marker, _ = text.partition("\n* supply sweep")
    if marker:
        text = main + "\n.endc\n.end\n"
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def cutoff(path):
    record = read_wrdata(path, scale="frequency", min_rows=3)
    return freq.lowpass_figures(record.scale, record.complex("h"))


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not folder:
        raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make all")

    # block runs, the sweep source carrying half the differential voltage
    half = PEAK / 2
    output = run(folder, "blocks.sp", BLOCKS.format(
        header=header, netlist=netlist, half_low=-half, half_high=half, half_step=half / 20,
        low=LOW, cutoff=CUTOFF, **DESIGN))
    bias = operating_point(output)
    ac = read_wrdata(folder / "blocks_ac.txt", scale="frequency", min_rows=3)
    dc = read_wrdata(folder / "blocks_dc.txt", scale="v-sweep", min_rows=3)
    values, lag = parameters(ac, dc)
    (folder / PARAMETERS).write_text(model_card(values))

    # model and transistors
    run(folder, "model_ac.sp", MODEL_AC.format(parameters=PARAMETERS, osdi=OSDI))
    model = cutoff(folder / "model_ac.txt")
    run(folder, "transistor_ac.sp", transistor_deck(header, netlist))
    transistor = cutoff(folder / "ac.txt")

    figures = {name: values[key] * scale for key, (name, scale) in UNITS.items()}
    figures["gm_lag_deg"] = lag
    figures["vt_v"] = bias["vt_v"]
    figures["vcm_v"] = bias["vcm_v"]
    figures["fc_model_mhz"] = model["f3db_mhz"]
    figures["fc_transistor_mhz"] = transistor["f3db_mhz"]
    figures["gain_model_db"] = model["gain_dc_db"]
    figures["gain_transistor_db"] = transistor["gain_dc_db"]
    figures["fc_error_pct"] = blocks.error_pct(model["f3db_mhz"], transistor["f3db_mhz"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
