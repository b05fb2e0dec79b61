#!/usr/bin/env python3
# burin flip trim procedure

import math
import sys

CODES = range(16)


def parse_results(lines):
    results = []
    for number, line in enumerate(lines, 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"line {number}: expected 'code eta', got {line.strip()!r}")
        try:
            code = int(fields[0])
            eta = float(fields[1])
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line.strip()!r}") from None
        results.append((code, eta))
    return results


def pick_code(results):
    seen = {}
    for code, eta in results:
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise ValueError(f"code {code!r} is not one of 0 to 15")
        if isinstance(eta, bool) or not isinstance(eta, (int, float)) or not math.isfinite(eta):
            raise ValueError(f"code {code}: eta {eta!r} is not a finite number")
        if code in seen:
            raise ValueError(f"code {code} appears twice")
        seen[code] = float(eta)
    missing = [code for code in CODES if code not in seen]
    if missing:
        raise ValueError(f"missing codes: {missing}")

    # Break a tie towards the lower code, which gives the shorter pulse.
    return max(CODES, key=lambda code: (seen[code], -code))


def main(argv):
    if len(argv) > 2:
        print("usage: trim.py [results file]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        with open(argv[1]) as handle:
            lines = handle.readlines()
    else:
        lines = sys.stdin.readlines()
    try:
        code = pick_code(parse_results(lines))
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
