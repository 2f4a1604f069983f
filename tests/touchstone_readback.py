"""Read-back of the Touchstone files by scikit-rf, against the benches' figures."""

import argparse
import math
import sys
import warnings

import skrf

SPOT_HZ = 24.125e9
SNAP_HZ = 1e3
SOURCE_OHM = 50.0


def read_expected(path):
    rows = []
    with open(path) as table:
        for line in table:
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 5:
                raise ValueError("%s: not five fields in '%s'" % (path, line.strip()))
            name, corner, mode, s21_db, nf_db = fields
            rows.append((name, corner, mode, float(s21_db), float(nf_db)))
    if not rows:
        raise ValueError("%s: no files to read back" % path)
    return rows


def spot_index(frequencies, where):
    distances = [abs(frequency - SPOT_HZ) for frequency in frequencies]
    index = distances.index(min(distances))
    if distances[index] > SNAP_HZ:
        raise ValueError("%s has no point at %g Hz" % (where, SPOT_HZ))
    return index


def read_back(name):
    """S21 in dB and the noise figure at a 50 ohm source, at the spot frequency."""
    network = skrf.Network(name)
    if network.nports != 2:
        raise ValueError("%s: %d ports, not 2" % (name, network.nports))
    if not network.noisy:
        raise ValueError("%s: scikit-rf found no noise block" % name)
    index = spot_index(list(network.f), name)
    s21_db = float(network.s_db[index, 1, 0])

    # scikit-rf interpolates the noise block onto the S-parameter grid and
    # fills it with zeros outside 18 to 30 GHz, where its optimum source
    # admittance then divides 0 by 0. Only the spot point is used.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        factor = float(network.nf(SOURCE_OHM)[index].real)
    if not factor >= 1.0:
        raise ValueError("%s: noise factor %g at 50 ohm" % (name, factor))
    return s21_db, 10.0 * math.log10(factor)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("expected")
    parser.add_argument("-s21-db", type=float, required=True, dest="s21_tolerance")
    parser.add_argument("-nf-db", type=float, required=True, dest="nf_tolerance")
    arguments = parser.parse_args()

    passed = failed = 0
    for name, corner, mode, bench_s21, bench_nf in read_expected(arguments.expected):
        label = "%s %s" % (corner, mode)
        try:
            s21_db, nf_db = read_back(name)
        except (OSError, ValueError) as problem:
            print("FAIL %s: %s" % (label, problem))
            failed += 1
            continue
        s21_error = s21_db - bench_s21
        nf_error = nf_db - bench_nf
        text = "%s: S21 %.3f dB against %.3f dB (%+.3f), NF at 50 ohm %.3f dB against %.3f dB (%+.3f)" % (
            label, s21_db, bench_s21, s21_error, nf_db, bench_nf, nf_error)
        if abs(s21_error) <= arguments.s21_tolerance and abs(nf_error) <= arguments.nf_tolerance:
            print("pass " + text)
            passed += 1
        else:
            print("FAIL %s (limits %.2f and %.2f dB)" % (text, arguments.s21_tolerance, arguments.nf_tolerance))
            failed += 1

    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
