import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from ..sim import SimError, corner_lines, run
from .common import CELLS, RUNS, STUDY_BENCHES, StudyError, ibias_lines

DECK = STUDY_BENCHES / "loop_mismatch.sp"
FIGURES = ["gm_a_us", "gm_b_us"]


def split(first, second):
    """Sigma over mean of each Gm, their correlation, the part that they share and that of sqrt(gm2 gm3), all in %.

    The shared part is the square root of their covariance, so it is what one bias cell gives both OTAs. f0 follows
    sqrt(gm2 gm3), whose sigma is the loop's share of sigma(f0)/f0.
    """
    count = len(first)
    if count != len(second) or count < 3:
        raise StudyError(f"need two equal lists of at least 3 samples, not {len(first)} and {len(second)}")
    if not all(math.isfinite(value) and value > 0 for value in (*first, *second)):
        raise StudyError("every Gm must be a positive finite number")

    def mean(values):
        return sum(values) / len(values)

    def covariance(one, other):
        return sum((a - mean(one)) * (b - mean(other)) for a, b in zip(one, other)) / (count - 1)

    sigma_first = math.sqrt(covariance(first, first))
    sigma_second = math.sqrt(covariance(second, second))
    if sigma_first == 0 or sigma_second == 0:
        raise StudyError("a Gm that does not move over the samples has no correlation; was mismatch drawn?")
    shared = covariance(first, second)
    product = [math.sqrt(a * b) for a, b in zip(first, second)]
    return {
        "sigma_first_pct": 100 * sigma_first / mean(first),
        "sigma_second_pct": 100 * sigma_second / mean(second),
        "correlation": shared / (sigma_first * sigma_second),
        "shared_pct": 100 * math.copysign(math.sqrt(abs(shared)), shared) / math.sqrt(mean(first) * mean(second)),
        "loop_pct": 100 * math.sqrt(covariance(product, product)) / mean(product),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gm of two loop OTAs on one bias cell over mismatch samples at tt.")
    parser.add_argument("--samples", type=int, default=60)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    cells = [CELLS / "ota_bias.spice", CELLS / "ota_loop.spice"]

    def sample(seed):
        lines = corner_lines("tt", 3.3, 27, mismatch=True, seed=seed) + ibias_lines(1)
        return run(DECK, FIGURES, RUNS / "loop_mismatch", lines, cells)

    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(sample, range(1, args.samples + 1)))
        result = split([row["gm_a_us"] for row in found], [row["gm_b_us"] for row in found])
    except (SimError, StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.samples} samples at tt, seeds 1 to {args.samples}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
