#!/usr/bin/env python3
import csv
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "spice" / "comparator.spice"
TABLE = ROOT / "sizing" / "tables" / "comparator_delay.csv"
MISMATCH_TABLE = ROOT / "sizing" / "tables" / "comparator_mismatch.csv"
SAMPLES = 16
RUN = ROOT / "build" / "work" / "comparator_delay"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# process, supply, temperature, passives, thresholds
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ", 0.30, 0.45),
    "ss_cold": ("ss", 1.08, 0, "wcs", 0.38, 0.62),
    "ff_hot": ("ff", 1.32, 70, "bcs", 0.26, 0.36),
}
BIASES = [16e-9, 24e-9, 32e-9, 48e-9]
SLOPES = [8.6e3, 1.08e3]
OVERFLOW_SLOPE = 270e3
NOMINAL_BIAS = 32e-9
FIELDS = ["tau_up_us", "tau_down_us", "idd_na", "tail_vsd_v", "tail_na"]


def deck(corner, bias, slope, cell):
    process, supply, temp, passive, low, high = CORNERS[corner]
    start, stop = low - 0.1, high + 0.1
    travel = (stop - start) / slope
    hold = max(5e-6, 0.2 * travel)
    step = travel / 4000
    points = [(0, start), (hold, start), (hold + travel, stop), (2 * hold + travel, stop),
              (2 * hold + 2 * travel, start), (3 * hold + 2 * travel, start)]
    pwl = " ".join(f"{time:.6g} {value:.4f}" for time, value in points)
    end = points[-1][0]
    device = "@n.xcmp.xtail.nsg13_lv_pmos"
    return f"""comparator delay {corner} ibias={bias:.3g} slope={slope:.3g}
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{passive}
.lib {MODELS}/cornerCAP.lib cap_{passive}
.temp {temp}
.include {cell}

vdd vdd 0 {supply}
vramp ramp 0 dc {start} pwl({pwl})
rramp ramp inp 1k
vhi hi_source 0 {high}
rhi hi_source vth_hi 4.7meg
xdecouple_hi vth_hi 0 cap_cmim w=36.5u l=36.5u
vlo lo_source 0 {low}
rlo lo_source vth_lo 1meg
xdecouple_lo vth_lo 0 cap_cmim w=36.5u l=36.5u
ibias ibias 0 {bias}
rbias ibias 0 10g
cbias ibias 0 2p
cload out 0 20f
xcmp vdd 0 inp vth_hi vth_lo out ibias comparator

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(out) i(vdd) v(xcmp.tail) {device}[ids]
tran {step:.4g} {end:.6g} 0 {step:.4g}
let t_hi = -1
let t_up = -1
let t_lo = -1
let t_down = -1
meas tran t_hi when v(inp)={high} rise=1
meas tran t_up when v(out)={supply / 2} rise=1
meas tran t_lo when v(inp)={low} fall=1
meas tran t_down when v(out)={supply / 2} fall=1
if t_hi < 0 or t_up < 0 or t_lo < 0 or t_down < t_up
  echo result missing
  quit 1
end
let span = {(high - low) / (2 * slope):.4g}
meas tran i_up avg i(vdd) from={{t_up - span}} to={{t_up + span}}
meas tran i_down avg i(vdd) from={{t_down - span}} to={{t_down + span}}
meas tran tail_v find v(xcmp.tail) when v(inp)={high} rise=1
meas tran tail_i find {device}[ids] when v(inp)={high} rise=1
let tau_up_us = (t_up - t_hi) * 1e6
let tau_down_us = (t_down - t_lo) * 1e6
let idd_na = -0.5e9 * (i_up + i_down)
let tail_vsd_v = {supply} - tail_v
let tail_na = abs(tail_i) * 1e9
echo result {" ".join("$&" + name for name in FIELDS)}
.endc
.end
"""


def run(corner, bias, slope, cell=CELL, folder=RUN):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    source = folder / f"delay_{corner}_{bias * 1e9:.0f}n_{slope / 1e3:.4g}.sp"
    source.write_text(deck(corner, bias, slope, cell))
    result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "PDK": "ihp-sg13g2"})
    lines = [line for line in result.stdout.splitlines() if line.startswith("result")]
    if result.returncode != 0 or len(lines) != 1 or len(lines[0].split()) != len(FIELDS) + 1:
        sys.exit(f"{source.name} failed:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return dict(zip(FIELDS, (float(value) for value in lines[0].split()[1:])))


def mismatch(cell=CELL, folder=RUN):
    # static trip points in both directions, one dc sweep each way per sample
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "mismatch_tt.sp"
    source.write_text(f"""comparator static window with mismatch
.lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.temp 27
.include {cell}
vdd vdd 0 1.2
vramp inp 0 0.3
vhi vth_hi 0 0.45
vlo vth_lo 0 0.30
ibias ibias 0 32n
xcmp vdd 0 inp vth_hi vth_lo out ibias comparator
.control
set num_threads=1
let sample = 0
while sample < {SAMPLES}
  setseed $&sample
  mc_source
  save v(out)
  dc vramp 0.25 0.55 0.1m
  let up = -1
  meas dc up when v(out)=0.6 rise=1
  set up = $&up
  dc vramp 0.55 0.25 -0.1m
  let down = -1
  meas dc down when v(out)=0.6 fall=1
  echo sample $up $&down
  let sample = sample + 1
end
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "PDK": "ihp-sg13g2"})
    trips = [[float(value) for value in line.split()[1:]] for line in result.stdout.splitlines()
             if line.startswith("sample ")]
    if result.returncode != 0 or len(trips) != SAMPLES or min(min(pair) for pair in trips) < 0:
        sys.exit(f"{source.name} failed:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    with MISMATCH_TABLE.open("w", newline="") as handle:
        handle.write("# generated by sizing/comparator_delay.py (tt, vth_hi 0.45 V, vth_lo 0.30 V, static trips)\n")
        writer = csv.writer(handle)
        writer.writerow(["sample", "offset_hi_mv", "offset_lo_mv", "window_error_mv"])
        for sample, (up, down) in enumerate(trips):
            writer.writerow([sample, f"{(up - 0.45) * 1e3:.2f}", f"{(down - 0.30) * 1e3:.2f}",
                             f"{(up - down - 0.15) * 1e3:.3f}"])
    offsets = [(up - 0.45) * 1e3 for up, _ in trips]
    mean = sum(offsets) / len(offsets)
    sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
    print(f"offset sigma {sigma:.2f} mV over {SAMPLES} samples, wrote {MISMATCH_TABLE.relative_to(ROOT)}")


def main():
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in CORNERS:
        for bias in BIASES:
            for slope in SLOPES:
                rows.append((corner, bias, slope, run(corner, bias, slope)))
                print(corner, bias, slope, rows[-1][3], flush=True)
        rows.append((corner, NOMINAL_BIAS, OVERFLOW_SLOPE, run(corner, NOMINAL_BIAS, OVERFLOW_SLOPE)))
        print(corner, NOMINAL_BIAS, OVERFLOW_SLOPE, rows[-1][3], flush=True)
    with TABLE.open("w", newline="") as handle:
        handle.write("# generated by sizing/comparator_delay.py (tail figures at the upper threshold crossing)\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "ibias_na", "slope_mv_per_us"] + FIELDS)
        for corner, bias, slope, figures in rows:
            writer.writerow([corner, f"{bias * 1e9:.0f}", f"{slope / 1e3:.4g}"]
                            + [f"{figures[name]:.4g}" for name in FIELDS])
    print(f"wrote {TABLE.relative_to(ROOT)}")
    mismatch()


if __name__ == "__main__":
    main()
