import numpy as np

from . import bench, characterise


def main():
    context = bench.Context.from_environment()
    plan, figures, times = characterise.characterise(context)
    checks = plan.checks
    for k, item in enumerate(figures, 1):
        (low, high), (gain_low, gain_high) = item.commons, item.gain
        print(f"gain_common_slope_{k}_pct = {(gain_high / gain_low - 1) * 100 * 0.1 / (high - low):.3f}")
        print(f"output_common_slope_{k} = {(item.output_common[1] - item.output_common[0]) / (high - low):.3f}")
    # Gains in the whole converter at the final codes; the fixtures' figures follow for comparison.
    errors = [abs(item.gain / 2 - 1) * 100 for item in checks]
    for k, (item, error) in enumerate(zip(checks, errors), 1):
        print(f"gain_{k} = {item.gain:.5f}")
        print(f"gain_error_{k}_pct = {error:.4f}")
        # A stage that took one decision on every sample has no step of its own to show.
        print(f"decisions_{k} = {item.decisions}")
        if item.decisions > 1:
            print(f"dac_step_{k}_mv = {item.step * 1e3:.3f}")
        print(f"offset_{k}_mv = {item.offset * 1e3:.3f}")
        # The output error with the sign of the decision of the stage before (none for stage one), and the rms of
        # what the conversion fit leaves, which shows whether the fit's form holds the stage.
        print(f"settling_error_{k}_mv = {item.settling * 1e3:.3f}")
        print(f"fit_residual_{k}_mv = {item.residual * 1e3:.3f}")
        print(f"input_common_{k}_v = {item.input_common:.4f}")
        print(f"gain_code_{k} = {plan.trims.gain[k - 1]}")
        print(f"offset_code_{k} = {plan.trims.offset[k - 1]}")
    # Each stage's one fixture check, at the codes from its probe, before the correction that the rounds start from
    for k, item in enumerate(plan.fixture_checks, 1):
        print(f"fixture_gain_error_{k}_pct = {abs(item.gain / 2 - 1) * 100:.4f}")
    print(f"converter_rounds = {plan.rounds}")
    print(f"comparators_retrimmed = {int(plan.retrimmed)}")
    print(f"gain_error_pct = {max(errors):.4f}")

    # The gain is proportional to the integration time, so a code step moves it by Tamp's relative step. A step
    # that falls counts by its size too.
    relative = np.diff(times) / times[:-1]
    print(f"gain_step_pct = {np.abs(relative).max() * 100:.4f}")
    print(f"gain_steps_backward = {int(np.sum(relative <= 0))}")
    print(f"gain_reach_low_pct = {(times[0] / times[128] - 1) * 100:.2f}")
    print(f"gain_reach_high_pct = {(times[255] / times[128] - 1) * 100:.2f}")


if __name__ == "__main__":
    main()
