#!/usr/bin/env python3
# ============================================================
#  polyphase.py   equal-ripple time constants and section values
# ============================================================
"""Equal-ripple time constants of the active RC polyphase filter.

The formulas are Eq. (4) to (8) of the Kitami paper on a very wideband
active RC polyphase filter with a CMOS inverter-based fully differential
OTA (Section 6.1). The paper writes the modulus k, while scipy's ellipk and
ellipj take the parameter m = k^2.
"""
import argparse
import math
import os
import re
import sys
from decimal import Decimal

from scipy.optimize import brentq
from scipy.special import ellipj, ellipk, ellipkm1

SECTIONS        = 6
X               = 0.1
F0_HZ           = 1e6
OUT             = "blocks/arcpf/sections.csv"
RESISTANCE_KOHM = (20, 40, 60, 90, 150, 260)

COLUMNS = ("section", "position", "r_kohm", "cz_pf", "cp_pf", "fz_mhz", "fp_mhz")
UNITS   = ("# Rz = Rp in kohm, Cz and Cp in pF, zero (at negative frequency) "
           "and pole in MHz, position 1 at the cascade input")


# ------------------------------------------------------------
#  Time constants, Eq. (5) and (6)
# ------------------------------------------------------------
def parameter(x):
    """Parameter m of the modulus sqrt(1 - x^4)."""
    return 1 - x**4


def time_constants(n, x):
    """Return [(tau_z, tau_p)] for r = 1 to n, normalized to 1 rad/s."""
    m = parameter(x)
    quarter = ellipk(m)

    pairs = []
    for r in range(1, n + 1):
        sn, cn, dn, _ = ellipj((2 * r - 1) / (2 * n) * quarter, m)
        pairs.append((float(x / dn), float(x * sn / cn)))

    if not all(math.isfinite(value) and value > 0 for pair in pairs for value in pair):
        raise ValueError(f"x = {x!r} gives time constants outside the float range")
    return pairs


# ------------------------------------------------------------
#  Ripple parameter, Eq. (8)
# ------------------------------------------------------------
EPSILON_LOW  = 1e-60
EPSILON_HIGH = 1 - 1e-15


def ripple_parameter(n, x):
    """Solve Eq. (8) for epsilon."""
    target = 4 * n * ellipk(x**4) / ellipk(parameter(x))

    # K(sqrt(1 - eps^4)) takes m = 1 - eps^4, which rounds towards 1 for
    # small eps, so it is computed from the complement eps^4 with ellipkm1.
    # The root is searched in log(eps) because the bracket spans 60 decades.
    def residual(log_epsilon):
        fourth = math.exp(4 * log_epsilon)
        return ellipkm1(fourth) / ellipk(fourth) - target

    low, high = math.log(EPSILON_LOW), math.log(EPSILON_HIGH)
    if not residual(low) > 0:
        raise ValueError(f"n = {n}, x = {x!r} puts epsilon of Eq. (8) below {EPSILON_LOW:g}")
    if not residual(high) < 0:
        raise ValueError(f"n = {n}, x = {x!r} puts epsilon of Eq. (8) at 1 within rounding")
    return math.exp(brentq(residual, low, high, xtol=1e-15, rtol=1e-15))


def stopband_db(epsilon):
    return 10 * math.log10(1 + 1 / epsilon**2)


def passband_db(epsilon):
    return 10 * math.log10(1 + epsilon**2)


# ------------------------------------------------------------
#  Section values
# ------------------------------------------------------------
def capacitance_pf(tau, f0_hz, r_kohm):
    return tau / (2 * math.pi * f0_hz * r_kohm * 1e3) * 1e12


def cascade_position(section, n):
    # Section n goes first, then 1 to n - 1. Its large elements match best
    # where an I/Q error costs most, and the internal peak stays lower.
    return 1 if section == n else section + 1


def section_rows(n, x, f0_hz, resistance_kohm=RESISTANCE_KOHM):
    if len(resistance_kohm) != n:
        raise ValueError(f"n = {n} needs {n} section resistances, {len(resistance_kohm)} are defined")

    rows = []
    for section, ((tau_z, tau_p), r_kohm) in enumerate(
            zip(time_constants(n, x), resistance_kohm), 1):
        rows.append({
            "section":  section,
            "position": cascade_position(section, n),
            "r_kohm":   r_kohm,
            "cz_pf":    capacitance_pf(tau_z, f0_hz, r_kohm),
            "cp_pf":    capacitance_pf(tau_p, f0_hz, r_kohm),
            "fz_mhz":   f0_hz / tau_z / 1e6,
            "fp_mhz":   f0_hz / tau_p / 1e6,
        })
    return rows


def command_line(n, x, f0_hz):
    return (f"python3 design/polyphase.py --n {n} --x {x!r} "
            f"--f0 {f0_hz:.12g} --out {OUT}")


def render_csv(n, x, f0_hz):
    """Text of sections.csv.

    The first line names the committed path whatever --out is, so a copy
    built elsewhere compares equal with the committed table.
    """
    lines = [f"# written by: {command_line(n, x, f0_hz)}", UNITS, ",".join(COLUMNS)]
    for row in section_rows(n, x, f0_hz):
        lines.append(",".join((
            str(row["section"]),
            str(row["position"]),
            f"{row['r_kohm']:g}",
            f"{row['cz_pf']:.6f}",
            f"{row['cp_pf']:.6f}",
            f"{row['fz_mhz']:.6f}",
            f"{row['fp_mhz']:.6f}",
        )))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------
#  Printed values
# ------------------------------------------------------------
PRINTED = re.compile(r"-?[0-9]+(\.[0-9]+)?")


def agrees(printed, value):
    """True when value lies within one unit of the last digit of printed.

    Half a unit would fail correct values, because the paper truncates
    some entries (tau_z4 computes to 1.6379476 against 1.63794).
    """
    text = printed.strip()
    if not PRINTED.fullmatch(text):
        raise ValueError(f"printed value {printed!r} is not a plain decimal number")
    if not math.isfinite(value):
        raise ValueError(f"computed value {value!r} is not finite")

    reference = Decimal(text)
    unit = Decimal(1).scaleb(reference.as_tuple().exponent)
    return abs(Decimal(value) - reference) <= unit


# ------------------------------------------------------------
#  Paper fixtures
# ------------------------------------------------------------
TABLE1_CAPTION = re.compile(r"Table 1 Normalized time constants .*")
TABLE1_HEADING = re.compile(r"τzk \[sec\] τpk \[sec\]")
TABLE1_ROW     = re.compile(r"τz([0-9]+) (\S+) τp([0-9]+) (\S+)")

TABLE2_CAPTION = re.compile(r"Table 2 Element values .*")
TABLE2_HEADING = re.compile(r"Rzn, Rpn \[kΩ\] Czn \[pF\] Cpn \[pF\]")
TABLE2_ROW     = re.compile(r"R([0-9]+) (\S+) Cz([0-9]+) (\S+) Cp([0-9]+) (\S+)")

RIPPLE = re.compile(r"That is, ε = (\S+), passband ripple = (\S+) dB, "
                    r"stopband rejection = (\S+) dB\.")


def fixture_lines(path):
    """Numbered text lines of a fixture, comment and blank lines left out."""
    with open(path, encoding="utf-8") as handle:
        return [(number, line.strip()) for number, line in enumerate(handle, 1)
                if line.strip() and not line.startswith("#")]


def check_number(path, number, text):
    if not PRINTED.fullmatch(text):
        raise ValueError(f"{path}:{number}: entry {text!r} is not a number")
    return text


def read_table(path, caption, heading, row, rows):
    """Entries of a cut table as text, one tuple a row, rows 1 to rows."""
    lines = fixture_lines(path)
    if len(lines) < 2 or not caption.fullmatch(lines[0][1]) or not heading.fullmatch(lines[1][1]):
        raise ValueError(f"{path}: caption or column heading of the table is missing")

    entries = []
    for number, line in lines[2:]:
        match = row.fullmatch(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable table row {line!r}")
        fields = match.groups()
        indices, values = fields[0::2], fields[1::2]
        if set(indices) != {str(len(entries) + 1)}:
            raise ValueError(f"{path}:{number}: row {len(entries) + 1} expected, found {line!r}")
        entries.append(tuple(check_number(path, number, value) for value in values))

    if len(entries) != rows:
        raise ValueError(f"{path}: {len(entries)} table rows, {rows} expected")
    return entries


def read_table1(path, rows=SECTIONS):
    """[(tau_z, tau_p)] as printed."""
    return read_table(path, TABLE1_CAPTION, TABLE1_HEADING, TABLE1_ROW, rows)


def read_table2(path, rows=SECTIONS):
    """[(r_kohm, cz_pf, cp_pf)] as printed."""
    return read_table(path, TABLE2_CAPTION, TABLE2_HEADING, TABLE2_ROW, rows)


def read_ripple(path):
    """Epsilon, passband ripple and stopband rejection as printed."""
    text = ""
    for _, line in fixture_lines(path):
        text += line[:-1] if line.endswith("-") else line + " "

    match = RIPPLE.search(text)
    if not match:
        raise ValueError(f"{path}: ripple sentence not found")
    epsilon, ap_db, as_db = (check_number(path, "-", value) for value in match.groups())
    return {"epsilon": epsilon, "ap_db": ap_db, "as_db": as_db}


# ------------------------------------------------------------
#  Command line
# ------------------------------------------------------------
def parse(argv):
    parser = argparse.ArgumentParser(
        description="Equal-ripple time constants and section values of the polyphase filter.")
    parser.add_argument("--n", type=int, default=SECTIONS, help="number of sections (6)")
    parser.add_argument("--x", type=float, default=X, help="sqrt(omega_L / omega_H), between 0 and 1 (0.1)")
    parser.add_argument("--f0", type=float, default=F0_HZ, help="centre frequency in Hz (1e6)")
    parser.add_argument("--out", default=OUT, help=f"section table to write ({OUT})")
    parser.add_argument("--summary", action="store_true",
                        help="print epsilon, As, Ap and the time constants, write no file")
    args = parser.parse_args(argv)

    if args.n < 1:
        parser.error(f"--n {args.n}: the number of sections must be 1 or more")
    if not 0 < args.x < 1:
        parser.error(f"--x {args.x!r}: x must lie strictly between 0 and 1")
    if not (math.isfinite(args.f0) and args.f0 > 0):
        parser.error(f"--f0 {args.f0!r}: the centre frequency must be a positive number of Hz")
    if not args.summary:
        folder = os.path.dirname(args.out) or "."
        if not os.path.isdir(folder):
            parser.error(f"--out {args.out}: folder {folder} does not exist")
        if os.path.isdir(args.out):
            parser.error(f"--out {args.out}: is a folder")
        if args.n != len(RESISTANCE_KOHM):
            parser.error(f"--n {args.n}: section resistances are defined "
                         f"for {len(RESISTANCE_KOHM)} sections only, use --summary")
    return args


def main(argv=None):
    args = parse(argv)

    try:
        if args.summary:
            epsilon = ripple_parameter(args.n, args.x)
            print(f"epsilon = {epsilon:.9g}")
            print(f"as_db = {stopband_db(epsilon):.9g}")
            print(f"ap_db = {passband_db(epsilon):.9g}")
            for r, (tau_z, tau_p) in enumerate(time_constants(args.n, args.x), 1):
                print(f"tau_z{r} = {tau_z:.9g}")
                print(f"tau_p{r} = {tau_p:.9g}")
            return 0
        text = render_csv(args.n, args.x, args.f0)
    except ValueError as error:
        print(f"polyphase.py: {error}", file=sys.stderr)
        return 1

    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"polyphase.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
