import ganta_bench as bench
import measure

# each ground buffer with its real load, the loop opened at its sense gate
LOOPS = {
    "cc2": "xcc2 vcm x2 ib2 sega gb2 n1o lpo hpo vdda 0 cc2\n",
    "cc3": "xcc3 vcm x3 ib3 sega gb3 n2o bpo vdda 0 cc3\n",
    "ccr": "xccr vcmd xr ibr sega gbr s vdda 0 ccr\nxsc s xr clk ph_en hold strobe vdda vddd 0 sc_res\n"
           "xcmp s vcmd hold strobe cmp vdda vddd 0 comparator\ncdone cmp 0 5f\nvclk clk 0 0\nvph ph_en 0 0\n",
}
X = {"cc2": ("x2", "gb2"), "cc3": ("x3", "gb3"), "ccr": ("xr", "gbr")}
LOADS = ["n1o", "lpo", "hpo", "n2o", "bpo"]

# the ends of both seg ranges bound the bias that the search can choose
BIASES = [(0, 0), (0, 127), (1, 0), (1, 127)]


def stability():
    env = bench.corner()

    # voltage injection at a gate: the loop is unilateral there, so -v(out)/v(fb) is the return ratio
    seg, code = BIASES[0]
    body = bench.held_bias(env["vdd"], env["vddd"], seg, code)
    for name, load in LOOPS.items():
        x, gb = X[name]
        body += load + f"xg{name} vcm fb{name} {x} {gb} vdda 0 gbuf\nvinj{name} fb{name} {x} dc 0 ac 1\n"
    for node in LOADS:
        body += f"r{node} {node} halfref 1k noisy=0\n"
    body += ".control\n"
    for k, (seg, code) in enumerate(BIASES):
        body += f"alter vsego dc = {seg * env['vddd']}\n"
        for bit, pin in enumerate(bench.CODE_BITS):
            body += f"alter v{pin}o dc = {((code >> (6 - bit)) & 1) * env['vddd']}\n"
        body += f"ac dec 40 1k 5g\nwrdata loops{k}.dat v(x2) v(fbcc2) v(x3) v(fbcc3) v(xr) v(fbccr)\n"
    body += ".endc\n"
    bench.run("loops", body)

    margins = {}
    for k, (seg, code) in enumerate(BIASES):
        freq, vectors = measure.read_complex(env["dir"] / f"loops{k}.dat", 6)
        for j, name in enumerate(LOOPS):
            loop = -vectors[2 * j] / vectors[2 * j + 1]
            margins[f"pm_{name}_seg{seg}_code{code}_deg"] = measure.phase_margin(freq, loop)

    index, worst = measure.worst(list(margins.values()), higher_is_worse=False)
    print(f"# least margin: {list(margins)[index]}")
    figures = {"pm_deg": worst}
    figures.update(margins)
    bench.figures(figures)


if __name__ == "__main__":
    bench.main(stability)
