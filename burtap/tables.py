"""gm/ID and inverter delay tables of sg13_lv devices, from ngspice sweeps at each corner.

Run as `python3 -m burtap.tables [corner ...]`; tables land in build/tables/CORNER/.
"""

import sys
from pathlib import Path

import numpy as np

from . import kit

LENGTHS_UM = (0.13, 0.26)
WIDTH_UM = 1.0


def gmid_deck(point, polarity, length):
    device = "sg13_lv_nmos" if polarity == "n" else "sg13_lv_pmos"
    # pmos swept with its source at vdd, so vgs and vds are magnitudes throughout
    if polarity == "n":
        body = f"xm d g 0 0 {device} w={WIDTH_UM}u l={length}u\nvd d 0 {{vdd/2}}\nvg g 0 0\n"
    else:
        body = f"xm d g s s {device} w={WIDTH_UM}u l={length}u\nvs s 0 {{vdd}}\nvd d 0 {{vdd/2}}\nvg g 0 {{vdd}}\n"
    sweep = "dc vg 0 {vdd} 5m" if polarity == "n" else "dc vg {vdd} 0 -5m"
    probe = "i(vd)"
    return (f"* gm/ID sweep {polarity} l={length}u\n{kit.header(point)}{body}"
            f".control\nrun\nwrdata table.txt {probe}\nquit\n.endc\n.{sweep}\n.end\n")


def inverter_deck(point, wn, wp, fanout):
    # driver and load are the same inverter; delay at vdd/2 crossings, input from a shaping inverter
    lines = [f"* inverter delay wn={wn}u wp={wp}u fanout {fanout}", kit.header(point),
             ".subckt inv a y vdd vss",
             f"xp y a vdd vdd sg13_lv_pmos w={wp}u l=0.13u",
             f"xn y a vss vss sg13_lv_nmos w={wn}u l=0.13u",
             ".ends",
             "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 100p 40p 40p 900p 2n)",
             "xs in a vdd 0 inv",
             "xd a y vdd 0 inv"]
    lines += [f"xl{n} y l{n} vdd 0 inv" for n in range(fanout)]
    lines += [".tran 1p 4n 0 2p",
              ".meas tran tphl trig v(a) val={vdd/2} rise=2 targ v(y) val={vdd/2} fall=2",
              ".meas tran tplh trig v(a) val={vdd/2} fall=2 targ v(y) val={vdd/2} rise=2",
              ".end"]
    return "\n".join(lines) + "\n"


def build(name, out):
    point = kit.corner(name)
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    work = kit.ROOT / "build" / "tables_runs" / name
    for polarity in "np":
        rows = []
        for length in LENGTHS_UM:
            kit.run(gmid_deck(point, polarity, length), work, f"gmid_{polarity}")
            data = np.loadtxt(work / "table.txt")
            vg, current = data[:, 0], np.abs(data[:, 1])
            vgs = vg if polarity == "n" else point.vdd - vg
            order = np.argsort(vgs)
            vgs, current = vgs[order], current[order]
            gm = np.gradient(current, vgs)
            for v, i, g in zip(vgs[::10], current[::10], gm[::10]):
                if i > 1e-12:
                    rows.append((length, v, i / WIDTH_UM, g / i))
        np.savetxt(folder / f"gmid_{polarity}.csv", np.array(rows), delimiter=",",
                   header="l_um,vgs_v,id_per_um_a,gm_over_id_per_v", comments="", fmt="%.6g")
    rows = []
    for wn, wp in ((0.5, 1.0), (1.0, 2.0), (2.0, 4.0)):
        for fanout in (1, 2, 4):
            values = kit.measures(kit.run(inverter_deck(point, wn, wp, fanout), work, "inverter"))
            if "tphl" not in values or "tplh" not in values:
                raise kit.SimulationError(f"inverter delay measure failed at {name}, wn={wn}, fanout {fanout}")
            rows.append((wn, wp, fanout, values["tphl"] * 1e12, values["tplh"] * 1e12))
    np.savetxt(folder / "inverter_delay.csv", np.array(rows), delimiter=",",
               header="wn_um,wp_um,fanout,tphl_ps,tplh_ps", comments="", fmt="%.4g")
    return folder


def main(arguments):
    out = kit.ROOT / "build" / "tables"
    for name in arguments or list(kit.corners()):
        print(f"tables for {name}: {build(name, out)}")


if __name__ == "__main__":
    main(sys.argv[1:])
