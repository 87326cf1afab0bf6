"""Model bench: block runs at the corner, then 1000 instances"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.cosim import corner_from_env, fail  # noqa: E402
from benches import model_blocks  # noqa: E402
from model import algorithm, dac  # noqa: E402

INSTANCES = 1000
BASE_SEED = 2005
FIRST_CHOICES = (3, 4, 5, 6, 7)


def main():
    corner = corner_from_env()
    print(f"model: {corner.name}, {corner.full_scale_ua:g} uA, block runs", file=sys.stderr)
    figures = model_blocks.measure(corner)
    try:
        blocks = dac.Blocks.from_figures(figures, corner.vdd, corner.full_scale_ua)
    except ValueError as error:
        fail(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Same instances at every corner and for every choice of the first measured source
    seed = BASE_SEED
    print(f"model: {INSTANCES} instances, seed {seed}", file=sys.stderr)
    for first in FIRST_CHOICES:
        inl, dnl, saturated = dac.population(blocks, INSTANCES, seed, first=first)
        result = dac.figures(inl, dnl)
        share = 100.0 * np.mean(saturated > 0)
        print(f"model: first measured source {first}: yield {result['yield_pct']:.1f} %, "
              f"{share:.1f} % with a saturated search", file=sys.stderr)
        print(f"yield_first_{first}_pct = {result['yield_pct']:.2f}")
        print(f"inl_p99_first_{first}_lsb = {result['inl_p99_lsb']:.4f}")
        print(f"saturated_first_{first}_pct = {share:.2f}")
        if first == algorithm.FIRST_MEASURED:
            chosen = result
            chosen_share = share
            np.savetxt(corner.folder / "instances.txt", np.column_stack([inl, dnl, saturated]),
                       header="largest |INL| and |DNL| in LSB, saturated searches; one row an instance")

    print(f"yield_pct = {chosen['yield_pct']:.2f}")
    print(f"yield_half_lsb_pct = {chosen['yield_half_lsb_pct']:.2f}")
    print(f"inl_p99_lsb = {chosen['inl_p99_lsb']:.4f}")
    print(f"dnl_p99_lsb = {chosen['dnl_p99_lsb']:.4f}")
    print(f"saturated_pct = {chosen_share:.2f}")

    inl, dnl = dac.plain_binary(blocks, INSTANCES, seed)
    plain = dac.figures(inl, dnl)
    np.savetxt(corner.folder / "plain_binary.txt", np.column_stack([inl, dnl]),
               header="largest |INL| and |DNL| in LSB of the same cells as a plain binary array")
    print(f"plain_binary_yield_pct = {plain['yield_pct']:.2f}")
    print(f"plain_binary_inl_p99_lsb = {plain['inl_p99_lsb']:.4f}")
    print(f"plain_binary_dnl_p99_lsb = {plain['dnl_p99_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
