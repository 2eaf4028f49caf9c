import numpy as np

import ganta_bench as bench
import measure


def replica():
    cal = bench.calibrate()
    env = bench.corner()

    # S held at VCMD by a source, so only the replica's output sets the current
    body = bench.held_bias(env["vdd"], env["vddd"], cal["seg"], cal["code"]) + """
xccr vcmd xr ibr sega gbr s vdda 0 ccr
xgr vcm xr xr gbr vdda 0 gbuf
vs s vcmd dc 0 ac 1
.control
op
let iout = i(vs)
let vd = v(vcmd) - v(xr)
echo "iout = $&iout"
echo "vd = $&vd"
ac dec 10 1k 1meg
wrdata rout.dat i(vs)
.endc
"""
    found = bench.values(bench.run("replica", body))
    iout, vd = bench.need(found, "iout", "vd")
    freq, (current,) = measure.read_complex(env["dir"] / "rout.dat", 1)
    bench.figures({
        "rout_mohm": 1 / abs(current[0]) / 1e6,
        "iout_ua": iout * 1e6,
        "rx_ohm": vd / (4 * iout),
        "seg": cal["seg"],
        "code": cal["code"],
    })


if __name__ == "__main__":
    bench.main(replica)
