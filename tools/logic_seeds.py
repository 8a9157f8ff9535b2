"""Count, for each case of the logic bench, the noise seeds at which it passed.

Each log is the output of `reef_model bench PARAMS --noise-seed N`, and the seed is the log's
file name without its suffix.
"""

import argparse
import re
import sys
from pathlib import Path

RESULT = re.compile(r"^case (\S+): (?:(pass)|FAIL \((\d+) checks?\))$")
DETAIL = re.compile(r"^case (\S+):   \S")
COUNT = re.compile(r"^(cases|failures) = (\S+)$")


class SeedLogError(Exception):
    pass


def read_log(path):
    """{case: passed} in the order the bench printed them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SeedLogError(f"{path}: cannot be read ({error.strerror})") from None

    results = {}
    counts = {}
    failing = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("case "):
            match = RESULT.match(line)
            if match:
                name, passed, _ = match.groups()
                if name in results:
                    raise SeedLogError(f"{path}:{number}: case {name} is printed twice")
                results[name] = passed is not None
                failing = None if passed else name
                continue
            match = DETAIL.match(line)
            if match and match.group(1) == failing:
                continue
            raise SeedLogError(f"{path}:{number}: cannot read '{line}'")
        match = COUNT.match(line)
        if match:
            key, value = match.groups()
            if not value.isdigit():
                raise SeedLogError(f"{path}:{number}: {key} '{value}' is not a count")
            counts[key] = int(value)

    # a run cut short loses its totals, and a total that disagrees means lost case lines
    for key in ("cases", "failures"):
        if key not in counts:
            raise SeedLogError(f"{path}: no '{key} = ' line, so the run did not finish")
    if counts["cases"] != len(results):
        raise SeedLogError(f"{path}: cases = {counts['cases']}, but {len(results)} case lines")
    failed = sum(1 for passed in results.values() if not passed)
    if counts["failures"] != failed:
        raise SeedLogError(f"{path}: failures = {counts['failures']}, but {failed} cases failed")
    return results


def tally(paths):
    """[(case, seeds passed)] in the bench's order, and the seeds at which a case failed."""
    if not paths:
        raise SeedLogError("no logs given")
    logs = [(Path(path).stem, read_log(path)) for path in paths]
    first_path, (_, first) = paths[0], logs[0]
    for path, (_, results) in zip(paths[1:], logs[1:]):
        if list(results) != list(first):
            raise SeedLogError(f"{path}: its cases ({', '.join(results)}) differ from those of "
                               f"{first_path} ({', '.join(first)})")
    passes = [(name, sum(results[name] for _, results in logs)) for name in first]
    failed_seeds = [seed for seed, results in logs if not all(results.values())]
    return passes, failed_seeds


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("logs", nargs="*", help="bench logs, one a seed, named SEED.log")
    options = parser.parse_args(arguments)
    try:
        passes, failed_seeds = tally(options.logs)
    except SeedLogError as error:
        print(f"logic_seeds: {error}", file=sys.stderr)
        return 1

    total = len(options.logs)
    for name, passed in passes:
        print(f"{name} passed {passed} of {total}")
    listed = f" ({', '.join(failed_seeds)})" if failed_seeds else ""
    print(f"seeds with a failing case: {len(failed_seeds)} of {total}{listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
