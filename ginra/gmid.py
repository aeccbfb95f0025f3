"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps."""
import argparse
import csv
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

MODELS = "{root}/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {"tt_27C": ("mos_tt", 27), "ss_0C": ("mos_ss", 0)}
LENGTHS_UM = [0.13, 0.26, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.6
DELTA = 0.01

DECK = """* gm/ID sweep
.lib {models}/cornerMOSlv.lib {section}
.temp {temp}
.option reltol=1e-4
.param lg={length}u vd={vds}
vg g 0 0
vd d 0 {{vd}}
xm d g 0 0 sg13_lv_{kind} w={width}u l={{lg}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg {start} {stop} {step}
let id = {sign}*i(vd)
wrdata {out} id
.endc
.end
"""


def sweep(folder, kind, section, temp, length, vds):
    """Drain current against |VGS| at one length and |VDS|."""
    sign = 1 if kind == "pmos" else -1
    polarity = -1 if kind == "pmos" else 1
    out = folder / "sweep.dat"
    deck = DECK.format(models=MODELS.format(root=os.environ["PDK_ROOT"]), section=section, temp=temp, length=length,
                       vds=polarity * vds, kind=kind, width=WIDTH_UM, start=0, stop=polarity * 1.2, step=polarity * 0.01,
                       sign=sign, out=out.name)
    (folder / "sweep.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    if done.returncode or not out.exists():
        raise RuntimeError(f"ngspice failed for {kind} L={length} um: {done.stdout[-400:]}")
    rows = [line.split() for line in out.read_text().splitlines()[1:] if line.strip()]
    vgs = [abs(float(row[0])) for row in rows]
    current = [float(row[1]) for row in rows]
    out.unlink()
    return vgs, current


def table(folder, kind, corner):
    """Rows of l_um, vgs_v, id_per_w_a_um, gm_id_per_v, gm_gds."""
    section, temp = CORNERS[corner]
    rows = []
    for length in LENGTHS_UM:
        vgs, current = sweep(folder, kind, section, temp, length, VDS)
        _, shifted = sweep(folder, kind, section, temp, length, VDS + DELTA)
        for k in range(1, len(vgs) - 1):
            gm = (current[k + 1] - current[k - 1]) / (vgs[k + 1] - vgs[k - 1])
            gds = (shifted[k] - current[k]) / DELTA
            if current[k] <= 0 or gds <= 0:
                continue
            rows.append((length, round(vgs[k], 4), current[k] / WIDTH_UM, gm / current[k], gm / gds))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
        for kind in ("nmos", "pmos"):
            for corner in CORNERS:
                path = out / f"sg13_lv_{kind}_{corner}.csv"
                with path.open("w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(["l_um", "vgs_v", "id_per_w_a_um", "gm_id_per_v", "gm_gds"])
                    for row in table(folder, kind, corner):
                        writer.writerow([f"{value:.6g}" for value in row])
                print(f"wrote {path}")


if __name__ == "__main__":
    main()
