import numpy as np

import ganta_bench as bench
import measure


def system():
    cal = bench.calibrate()

    freq, lp, bp, hp, notch = bench.response(cal["seg"], cal["code"])
    fit = measure.fit_biquad(freq, lp, bp)
    gain = np.interp(1e4, freq, lp.real) + 1j * np.interp(1e4, freq, lp.imag)
    error = measure.response_error(freq, lp, bp, hp, notch, gain)
    corner = np.abs(lp) < abs(gain) / np.sqrt(2)
    f3db = freq[np.argmax(corner)] if corner.any() else float("nan")

    # untrimmed point, as reset leaves the bias
    freq0, lp0, bp0, _, _ = bench.response(0, bench.RESET_CODE, half=1, name="untrimmed")
    untrimmed = measure.fit_biquad(freq0, lp0, bp0)

    bench.figures({
        "f0_mhz": fit.f0 / 1e6,
        "q": fit.q,
        "resp_err_pct": error.percent,
        "f3db_mhz": f3db / 1e6,
        "f0_untrimmed_mhz": untrimmed.f0 / 1e6,
        "seg": cal["seg"],
        "code": cal["code"],
        "cal_cycles": max(cal["cal_cycles"], 0),
        "bias_at_done_pct": cal["bias_at_done_pct"],
        "power_mw": cal["power_mw"],
        "vcm_step_mv": cal["vcm_step_mv"],
        "passband_us": abs(gain) * 1e6,
    })


if __name__ == "__main__":
    bench.main(system)
