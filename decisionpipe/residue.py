import numpy as np

from . import bench, trim
from .bench import BenchError

def main():
    context = bench.Context.from_environment()
    trims, fits, commons, times = trim.search(context, report=True)
    wanted = trim.targets(fits)
    errors = [abs(fit.gain / 2 - 1) * 100 for fit in fits]
    for k, (fit, error) in enumerate(zip(fits, errors), 1):
        print(f"gain_{k} = {fit.gain:.5f}")
        print(f"gain_error_{k}_pct = {error:.4f}")
        print(f"dac_step_{k}_mv = {fit.step * 1e3:.2f}")
    print(f"gain_error_pct = {max(errors):.4f}")
    print(f"target_spread_pct = {(max(wanted) / min(wanted) - 1) * 100:.3f}")

    # The gain is proportional to the integration time, so a code step moves it by Tamp's relative step.
    relative = np.diff(times) / times[:-1]
    if np.any(relative <= 0):
        raise BenchError(f"Tamp does not rise with every code: worst step {relative.min() * 100:.3f} %")
    print(f"gain_step_pct = {relative.max() * 100:.4f}")


if __name__ == "__main__":
    main()
