#!/usr/bin/env python3
"""Isotrim output noise."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from isotrim import continuation, fixture, trim  # noqa: E402
from isotrim import noise as noise_model  # noqa: E402

# the output must sit within 10% of 1.2 V, or the noise is that of a core that did not start
VREF_WINDOW = (1.08, 1.32)
NOISE = ("noise v(vref) vvdd dec 20 10 100k\nsetplot noise1\nwrdata noise.dat onoise_spectrum\n"
         "setplot noise2\nlet vn = onoise_total*1e6\necho \"vn_uvrms = $&vn\"")


def main():
    env = fixture.environment("noise")
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    macro = continuation.Macro(env["SIGNOFF_DIR"], fixture.deck("Isotrim output noise", env),
                               ["v(vref)", "v(xi.bypass)"])
    cards = fixture.supply_and_code(trim.NOMINAL_CODE, vdd, ac=True)
    # Solve the point first and seed the noise run with it, because the noise
    # analysis's own cold operating point fails on the closed core loop
    try:
        seed, (vref, bypass) = macro.first("point", temp, cards, fixture.power_up(trim.NOMINAL_CODE, vdd))
        if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]:
            sys.exit(f"noise: vref {vref:.4f} V at the operating point, the core did not start")
        log = macro.run("noise", temp, cards, seed, NOISE)
    except continuation.SolveError as error:
        sys.exit(f"noise: {error}")
    values = [line.split("=")[1] for line in log.splitlines() if line.startswith("vn_uvrms =")]
    if len(values) != 1:
        sys.exit(f"noise: the noise run printed {len(values)} results")
    noise = float(values[0])
    if not math.isfinite(noise) or noise <= 0:
        sys.exit(f"noise: integrated noise {values[0]} uVrms is not a positive number")
    print(f"noise: vref {vref:.6f} V and bypass gate {bypass:.4f} V at the operating point")

    # Report a closed bypass but still measure it, so the noise rows judge that part
    if bypass > noise_model.BYPASS_LOW:
        print(f"noise: the filter's bypass gate rests at {bypass:.3f} V, so the filter is bypassed")
    print(f"vn_uvrms = {noise:.4f}")

    # Add the error model's figure over the same band, from the blocks' own .noise runs
    try:
        estimate = noise_model.estimate(env, trim.NOMINAL_CODE)
    except noise_model.NoiseError as error:
        sys.exit(f"noise: model: {error}")
    for line in estimate.report(*noise_model.BENCH_BAND):
        print(f"noise: {line}")
    modelled = estimate.integrated(*noise_model.BENCH_BAND) * 1e6
    print(f"model_vn_uvrms = {modelled:.4f}")
    print(f"model_flat_vn_uvrms = {estimate.integrated(*noise_model.BENCH_BAND, flat=True) * 1e6:.4f}")

    # Give the model's error against the transistors, signed
    print(f"model_error_pct = {100 * (modelled - noise) / noise:.3f}")


if __name__ == "__main__":
    main()
