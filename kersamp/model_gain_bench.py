"""The model's CMS gain at M = 64 against a transistor read of the channel at the same corner."""

import sys

from kersamp import cms, cms_model, cpu, model_bench, model_gain_read, noise_bench, noise_groups
from kersamp.noise_bench import BenchError

M = 64


def compare(env):
    channel, _ = model_bench.parameters(env)
    model = cms_model.cms_gain(channel, M)
    read = model_gain_read.transistor_read(env)
    transistors = read["gain"]
    if not transistors > 0:
        raise BenchError(f"the transistor read gave a gain of {transistors}")
    return {
        "model_gain": model,
        "transistor_gain": transistors,
        "gain_error_pct": (model / transistors - 1) * 100,
        "column_step_mv": read["column_step_mv"],
        "output_step_mv": read["output_step_mv"],
        "schedule_slots": read["schedule_slots"],
        "schedule_error_ps": read["schedule_error_ps"],
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m kersamp.model_gain_bench", file=sys.stderr)
        return 2
    try:
        figures = compare(noise_bench.settings(names=noise_bench.GROUPS_ENVIRONMENT))
    except (BenchError, cms.NoiseInputError, cms_model.ModelError, noise_groups.GroupError) as error:
        print(f"model_gain_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
