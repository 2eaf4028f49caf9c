import ganta_bench as bench

# switches, clamps and the seg inverter work in triode by design
TRIODE = ("xsegi", "xsegn", "xsw1", "xst1", "xst2", "xsn1", "xsn2", "xsn3", "xcl1", "xcl3")
SWING = 0.2


def active(path, seg):
    name = path.split(".")[-1]
    if name in TRIODE:
        return False
    # cc1 has no ground buffer, so its buffer bias copy is parked on VDDA
    if ".xcc1." in path and name in ("xpg1", "xpg2"):
        return False
    # the idle slice is off at seg 0
    return not (seg == 0 and name in ("xm1b", "xm2b", "xm3b", "xm4b"))


def headroom():
    cal = bench.calibrate()
    env = bench.corner()
    probes = (bench.devices("cc1", "xdut.xbq.xcc1") + bench.devices("cc2", "xdut.xbq.xcc2")
              + bench.devices("ccr", "xdut.xccr"))
    probes = [(path, model) for path, model in probes if active(path, cal["seg"])]

    figures = {}
    for sign, label in ((1, "high"), (-1, "low")):
        body = bench.harness(env["vdd"], env["vddd"], (cal["seg"], cal["code"], 0), tone=f"dc {sign * SWING}")
        body += ".control\nop\n"
        for k, (path, model) in enumerate(probes):
            body += f"let m{k} = @n.{path}.n{model}[vsat]\necho \"margin{k} = $&m{k}\"\n"
        body += ".endc\n"
        found = bench.values(bench.run(f"headroom_{label}", body))
        margins = bench.need(found, *[f"margin{k}" for k in range(len(probes))])
        worst = min(range(len(probes)), key=lambda k: margins[k])
        figures[f"margin_{label}_mv"] = margins[worst] * 1e3
        print(f"# least margin at vin = vcm {'+' if sign > 0 else '-'} {SWING} v: {probes[worst][0]}")

    figures["margin_mv"] = min(figures.values())
    figures.update({"seg": cal["seg"], "code": cal["code"]})
    bench.figures(figures)


if __name__ == "__main__":
    bench.main(headroom)
