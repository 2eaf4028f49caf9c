import ganta_bench as bench
import measure


def noise():
    cal = bench.calibrate()
    env = bench.corner()

    # input-referred from .noise at the held code; the clocked parts are idle after DONE
    body = bench.harness(env["vdd"], env["vddd"], (cal["seg"], cal["code"], 0)) + """
.control
noise v(lpl, halfref) vin dec 20 1k 20meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
"""
    bench.run("noise", body, klu=False)  # KLU breaks ngspice's .noise
    freq, (density,) = measure.read_real(env["dir"] / "noise.dat", 1)
    bench.figures({
        "in_uvrms": measure.integrate_noise(freq, density, 10e3, 5e6) * 1e6,
        "seg": cal["seg"],
        "code": cal["code"],
    })


if __name__ == "__main__":
    bench.main(noise)
