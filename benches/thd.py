import ganta_bench as bench
import measure

TONE = 500e3
AMPLITUDE = 0.2
START = bench.LAST_DONE + 50e-9
SETTLE = 1e-6
PERIODS = 1


def thd():
    # the tone starts after the latest DONE that the cal_cycles row allows
    stop = START + SETTLE + PERIODS / TONE + 20e-9
    cal = bench.calibrate(tstop=stop, tone=f"dc 0 sin(0 {AMPLITUDE} {TONE:g} {START:g})",
                          extra_save="i(vmlp)", extra_control="wrdata thd.dat i(vmlp)", name="thd")
    if cal["t_done"] > START:
        raise bench.BenchError(f"DONE at {cal['t_done'] * 1e6:.2f} us, after the tone began")

    time, (current,) = measure.read_real(bench.corner()["dir"] / "thd.dat", 1)
    bench.figures({
        "thd_pct": measure.thd(time, current, TONE, START + SETTLE, PERIODS),
        "seg": cal["seg"],
        "code": cal["code"],
    })


if __name__ == "__main__":
    bench.main(thd)
