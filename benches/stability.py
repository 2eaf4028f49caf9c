import numpy as np

import ganta_bench as bench
import measure

# each ground buffer with its real load, the loop opened at its sense gate
LOOPS = {
    "cc2": "xcc2 vcm x2 ib2 sega gb2 n1o lpo hpo vdda 0 cc2\n",
    "cc3": "xcc3 vcm x3 ib3 sega gb3 n2o bpo vdda 0 cc3\n",
    "ccr": "xccr vcmd xr ibr sega gbr s vdda 0 ccr\nxsc s xr clk ph_en hold strobe vdda vddd 0 sc_res\n"
           "xcmp s vcmd hold strobe cmp vdda vddd 0 comparator\ncdone cmp 0 5f\nvclk clk 0 0\nvph ph_en 0 0\n",
}
LOADS = ["n1o", "lpo", "hpo", "n2o", "bpo"]


def stability():
    cal = bench.calibrate()
    env = bench.corner()

    # voltage injection at a gate: the loop is unilateral there, so -v(out)/v(fb) is the return ratio
    body = bench.held_bias(env["vdd"], env["vddd"], cal["seg"], cal["code"])
    for name, load in LOOPS.items():
        x = {"cc2": "x2", "cc3": "x3", "ccr": "xr"}[name]
        gb = {"cc2": "gb2", "cc3": "gb3", "ccr": "gbr"}[name]
        body += load + f"xg{name} vcm fb{name} {x} {gb} vdda 0 gbuf\nvinj{name} fb{name} {x} dc 0 ac 1\n"
    for node in LOADS:
        body += f"r{node} {node} halfref 1k noisy=0\n"
    body += """
.control
ac dec 40 1k 5g
wrdata loops.dat v(x2) v(fbcc2) v(x3) v(fbcc3) v(xr) v(fbccr)
.endc
"""
    bench.run("loops", body)
    freq, vectors = measure.read_complex(env["dir"] / "loops.dat", 6)
    margins = {}
    for k, name in enumerate(LOOPS):
        loop = -vectors[2 * k] / vectors[2 * k + 1]
        margins[name] = measure.phase_margin(freq, loop)

    index, worst = measure.worst(list(margins.values()), higher_is_worse=False)
    figures = {"pm_deg": worst}
    figures.update({f"pm_{name}_deg": value for name, value in margins.items()})
    figures.update({"seg": cal["seg"], "code": cal["code"]})
    bench.figures(figures)


if __name__ == "__main__":
    bench.main(stability)
