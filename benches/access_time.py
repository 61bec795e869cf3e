#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# access_time.py : shortest wordline-to-SAE delay that reads
# ------------------------------------------------------------------------------
"""Sweep SAE against the wordline in benches/read_column.sp at one corner.

The read column bench stores a one and a zero, reads both, and counts wrong
latched bits and flipped cells. A delay passes when every mismatch sample reads
without error and the bitline split at SAE is at least MIN_SPLIT_MV. The access
time is the shortest wordline-to-SAE delay at and above which every delay of the
sweep passes.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from run_deck import prepared  # noqa: E402

DECK = kit.ROOT / "benches" / "read_column.sp"
# five offset sigmas of the sense amplifier, from the mismatch run of
# benches/sense_amp.sp (35.1 to 46.4 mV over the corners)
MIN_SPLIT_MV = 232
NEEDED = ("errors", "flips", "wl_to_sae_ps", "wl_to_q_ps", "split_mv", "wl4_peak")


def shortest_passing(points):
    """Smallest delay from which every longer delay passes; None if the longest fails.

    points holds (delay, passed) pairs in any order.
    """
    best = None
    for delay, passed in sorted(points, reverse=True):
        if not passed:
            break
        best = delay
    return best


def simulate(folder, corner, parameters, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    text = prepared(DECK, seed, corner).rstrip()
    assert text.endswith(".end")
    lines = [f".param {name}={value}" for name, value in parameters.items()]
    deck.write_text(text[:-4] + "\n".join(lines) + "\n.end\n")
    found = kit.values(kit.run(deck))
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise kit.SimulationError(f"{deck}: no value for {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--start-ps", type=int, default=100)
    parser.add_argument("--stop-ps", type=int, default=2000)
    parser.add_argument("--step-ps", type=int, default=100)
    parser.add_argument("--pulse", action="store_true", help="also run once with a 150 ps pulse on the next row")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2], help="mismatch samples")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if arguments.step_ps <= 0 or arguments.start_ps > arguments.stop_ps:
        kit.fail("the sweep needs a positive step and start <= stop")

    out = Path(arguments.out).resolve()
    delays = list(range(arguments.start_ps, arguments.stop_ps + 1, arguments.step_ps))

    # A read that fails leaves Q where it was, so its Q measures find no edge and
    # ngspice stops. Such a point counts as not read, never as a pass.
    def one(job):
        delay, seed = job
        try:
            return simulate(out / f"sae_{delay}ps_seed{seed}", arguments.corner, {"sae_delay": f"{delay}p"}, seed)
        except kit.SimulationError as error:
            return {"failed": str(error)}

    jobs = [(delay, seed) for delay in delays for seed in arguments.seeds]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = dict(zip(jobs, pool.map(one, jobs)))

    # worst sample at each delay
    results = {}
    for delay in delays:
        samples = [runs[(delay, seed)] for seed in arguments.seeds]
        failed = [sample["failed"] for sample in samples if "failed" in sample]
        if failed:
            results[delay] = {"failed": failed[0]}
            continue
        results[delay] = {name: max(sample[name] for sample in samples) for name in NEEDED}
        results[delay]["split_mv"] = min(sample["split_mv"] for sample in samples)
        results[delay]["wl_to_sae_ps"] = min(sample["wl_to_sae_ps"] for sample in samples)

    # sweep table
    print(f"corner {arguments.corner}: select-to-SAE sweep of benches/read_column.sp, "
          f"worst of mismatch seeds {' '.join(map(str, arguments.seeds))}")
    print(f"{'select to SAE':>14} {'WL to SAE':>10} {'split':>9} {'errors':>7} {'flips':>6}")
    for delay in delays:
        found = results[delay]
        if "failed" in found:
            print(f"{delay:>11} ps  not read: {found['failed'].split(': ', 1)[-1]}")
            continue
        print(f"{delay:>11} ps {found['wl_to_sae_ps']:>7.0f} ps {found['split_mv']:>6.0f} mV "
              f"{found['errors']:>7.0f} {found['flips']:>6.0f}")

    passed = [(delay, "failed" not in results[delay] and results[delay]["errors"] == 0
               and results[delay]["flips"] == 0 and results[delay]["split_mv"] >= MIN_SPLIT_MV)
              for delay in delays]
    best = shortest_passing(passed)
    if best is None:
        kit.fail(f"no delay of the sweep reads without error at {arguments.corner}")
    found = results[best]
    print(f"access_wl_to_sae_ns = {found['wl_to_sae_ps'] / 1000:.4g}")
    print(f"access_wl_to_q_ns = {found['wl_to_q_ps'] / 1000:.4g}")
    print(f"access_split_mv = {found['split_mv']:.4g}")

    if arguments.pulse:
        try:
            pulsed = simulate(out / "pulse", arguments.corner, {"pulse_on": 1, "pulse_width": "150p"},
                              arguments.seeds[0])
        except kit.SimulationError as error:
            kit.fail(str(error))
        print(f"pulse_wl_peak_v = {pulsed['wl4_peak']:.4g}")
        print(f"pulse_flips = {pulsed['flips']:.0f}")
        print(f"pulse_errors = {pulsed['errors']:.0f}")


if __name__ == "__main__":
    main()
