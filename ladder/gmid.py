"""gm/ID tables of the kit's transistors, swept in ngspice, and lookups on them."""

import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor

from . import spice

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
LENGTHS_UM = (0.5, 1, 2, 4, 8)
VDS = (0.3, 0.6)
NOISE_GM_ID = (6, 8, 10, 12, 16, 20, 24)
BOLTZMANN = 1.380649e-23
FOLDER = spice.ROOT / "build/gmid"
COLUMNS = ["l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "cgg_per_um"]
NOISE_COLUMNS = ["l_um", "vds", "vgs", "gm_id", "vn_1k", "vn_100k", "gamma"]


def _device_line(device, length, sign, vds):
    # one finger of 1 um, with the junctions of a single contacted diffusion
    return (f"xm d g 0 0 sky130_fd_pr__{device} w=1 l={length} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"vd d 0 {sign * vds}\n")


def _sweep(device, corner, folder):
    sign = -1 if device.startswith("p") else 1
    inner = f"@m.xm.msky130_fd_pr__{device}"
    rows = []
    for length, vds in [(length, vds) for length in LENGTHS_UM for vds in VDS]:
        deck = (f"* gm/ID sweep of {device}\n{spice.corner_header(corner)}"
                f"vg g 0 0\n{_device_line(device, length, sign, vds)}"
                ".control\n"
                f"save {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg]\n"
                f"dc vg 0 {sign * 1.8} {sign * 0.01}\n"
                f"wrdata sweep.txt abs({inner}[id]) {inner}[gm] {inner}[gds] abs({inner}[cgg])\n"
                ".endc\n.end\n")
        spice.run(deck, folder, f"{device}_{length}_{vds}")
        vgs, current, gm, gds, cgg = spice.read_table(folder / "sweep.txt", 4)
        for k in range(len(vgs)):
            if current[k] <= 1e-14 or gds[k] <= 0 or gm[k] <= 0:
                continue
            rows.append([length, vds, round(abs(vgs[k]), 4), current[k], gm[k] / current[k], gm[k] / gds[k],
                         gm[k] / (2 * math.pi * cgg[k]) if cgg[k] > 0 else 0.0, cgg[k]])
    return rows


def _noise(device, corner, rows, folder):
    """Gate-referred noise density of a 1 um wide device at chosen gm/ID, and its thermal factor gamma."""
    temp = spice.CORNERS[corner][1]
    sign = -1 if device.startswith("p") else 1
    found = []
    for length, vds in [(length, vds) for length in LENGTHS_UM for vds in VDS]:
        points = [nearest(rows, length, target, vds) for target in NOISE_GM_ID]
        points = list(dict.fromkeys(tuple(row) for row in points if row))
        lines = []
        for k, row in enumerate(points):
            lines += [f"alter vg dc={sign * row[2]}", "noise v(out) vg dec 1 1k 100k", "setplot noise1",
                      f"wrdata noise{k}.txt inoise_spectrum", "destroy all"]
        deck = (f"* gm/ID noise of {device}\n{spice.corner_header(corner)}"
                f"vg g 0 0 ac 1\nxm dd g 0 0 sky130_fd_pr__{device} w=1 l={length} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
                f"vsense dd d 0\nvd d 0 {sign * vds}\nhout out 0 vsense 1\nrout out 0 1g\n"
                ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
        spice.run(deck, folder, f"noise_{device}_{length}_{vds}")
        for k, row in enumerate(points):
            frequency, density = spice.read_table(folder / f"noise{k}.txt", 1)
            at_1k, at_100k = density[0], density[-1]
            gm = row[4] * row[3]
            gamma = at_100k ** 2 * gm / (4 * BOLTZMANN * (temp + 273.15))
            found.append([length, vds, row[2], row[4], at_1k, at_100k, gamma])
    return found


def build(jobs=4):
    FOLDER.mkdir(parents=True, exist_ok=True)

    def one(pair):
        device, corner = pair
        folder = FOLDER / "runs" / f"{device}_{corner}"
        rows = _sweep(device, corner, folder)
        write(FOLDER / f"{device}_{corner}.csv", COLUMNS, rows)
        write(FOLDER / f"{device}_{corner}_noise.csv", NOISE_COLUMNS, _noise(device, corner, rows, folder))
        return pair

    pairs = [(device, corner) for device in DEVICES for corner in spice.CORNERS]
    with ThreadPoolExecutor(jobs) as pool:
        for device, corner in pool.map(one, pairs):
            print(f"gmid {device} {corner}: {FOLDER / f'{device}_{corner}.csv'}")


def write(path, columns, rows):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(columns)
        table.writerows(rows)


def load(device, corner="tt", noise=False):
    path = FOLDER / f"{device}_{corner}{'_noise' if noise else ''}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make gmid")
    with open(path) as stream:
        return [[float(value) for value in row] for row in list(csv.reader(stream))[1:]]


def nearest(rows, length, gm_id, vds=VDS[0]):
    """The first point, coming down from strong inversion, whose gm/ID reaches the target."""
    chosen = sorted((row for row in rows if row[0] == length and row[1] == vds), key=lambda row: -row[2])
    return next((row for row in chosen if row[4] >= gm_id), None)


def lookup(device, length, gm_id, vds=VDS[0], corner="tt"):
    row = nearest(load(device, corner), length, gm_id, vds)
    if row is None:
        raise ValueError(f"{device} at L = {length} um never reaches gm/ID = {gm_id}")
    return dict(zip(COLUMNS, row))


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of nfet_01v8, nfet_01v8_lvt and pfet_01v8")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--show", nargs=3, metavar=("DEVICE", "L_UM", "VDS"), help="print one length at tt")
    args = parser.parse_args()
    if args.show:
        device, length, vds = args.show[0], float(args.show[1]), float(args.show[2])
        print("gm_id  id_per_um   gm_gds   ft_hz     vgs")
        for target in (4, 6, 8, 10, 12, 14, 16, 18, 20, 22, 24, 26):
            try:
                row = lookup(device, length, target, vds)
            except ValueError:
                break
            print(f"{row['gm_id']:5.1f}  {row['id_per_um']:9.3g}  {row['gm_gds']:7.0f}  {row['ft_hz']:8.3g}  {row['vgs']:.3f}")
        return
    build(args.jobs)


if __name__ == "__main__":
    main()
