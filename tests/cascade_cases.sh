# ============================================================
#  cascade_cases.sh   cascade bench on ideal stand-in sections
# ============================================================
# Sourced by tests/run, which owns the counters passed and failed.
# benches/cascade.sp runs on the stand-ins of tests/cases/section_ac,
# and its figures are held against benches/cascade_ideal.sp on the same
# section values, or against a hand calculation where noted.

cascade_root=build/test/cascade
rm -rf "$cascade_root"
mkdir -p "$cascade_root"

# ------------------------------------------------------------
#  Runs
# ------------------------------------------------------------
# bench_run BENCH DIR PARAM_FILE CELLS PARAMS...: benches/BENCH.sp on the
# stand-in cells with the section values of PARAM_FILE, in DIR
bench_run() {
    local bench=$1 dir=$2 param_file=$3 cells=$4
    shift 4
    mkdir -p "$dir"
    {
        echo "$bench case $(basename "$dir")"
        echo ".include $PWD/$param_file"
        echo ".include $PWD/$cells"
        echo ".param vdd=1.8"
        for param in "$@"; do echo ".param $param"; done
        sed -e 1d -e "s|\$ROOT|$PWD|g" "benches/$bench.sp"
    } > "$dir/deck.sp"
    (cd "$dir" && ngspice -b deck.sp > out.txt 2>&1)
}

# cascade_run NAME PARAM_FILE CELLS PARAMS...: the cascade bench
cascade_run() {
    local name=$1
    shift
    bench_run cascade "$cascade_root/$name" "$@"
}

# ideal_run NAME PARAM_FILE [KONE6 [KONE5]]: benches/cascade_ideal.sp on
# the same values, its nominal case with the I+ Cp of section 6 scaled by
# KONE6 and that of section 5 by KONE5.
ideal_run() {
    local name=$1 param_file=$2 kone6=${3:-1} kone5=${4:-1} dir=$cascade_root/ideal_$1
    mkdir -p "$dir"
    cp "$param_file" "$dir/sections.param"
    sed "s/^\.param kone6 = 1 kall6 = 1 kone5 = 1$/.param kone6 = $kone6 kall6 = 1 kone5 = $kone5/" \
        benches/cascade_ideal.sp > "$dir/cascade_ideal.sp"
    (cd "$dir" && ngspice -b cascade_ideal.sp > out.txt 2>&1)
}

# figure FILE NAME: the value printed as NAME = value, or nothing
figure() {
    sed -n "s/^$2 = //p" "$1" | tail -1
}

# ------------------------------------------------------------
#  Judge
# ------------------------------------------------------------
# cascade_judge LABEL FILE EXPECT...: each EXPECT is NAME=VALUE~TOLERANCE,
# NAME<VALUE or NAME>VALUE, or the single word fail where the run must
# end with no figure at all. Every figure of a passing run must be
# printed once and be a plain number.
cascade_figures="irr_band_db irr_full_db ripple_db ripple_band_db gain_1mhz_db irr_1mhz_db vcm_offset_mv"
cascade_check() {
    local file=$1 got="" name value
    shift
    for name in $cascade_figures; do
        value=$(sed -n "s/^$name = //p" "$file" 2>/dev/null | tr '\n' '|')
        got="$got $name=${value%|}"
    done
    if awk -v got="$got" -v want="$*" '
        function number(x) { return x ~ /^-?[0-9]+\.?[0-9]*([eE][-+]?[0-9]+)?$/ }
        BEGIN {
            count = split(got, pairs, " ")
            printed = 0
            for (k = 1; k <= count; k++) {
                split(pairs[k], kv, "=")
                value[kv[1]] = kv[2]
                if (kv[2] != "") printed++
            }
            if (want == "fail") exit (printed == 0 ? 0 : 1)
            for (name in value)
                if (!number(value[name])) { print "  " name " is \"" value[name] "\", not a number"; exit 1 }
            n = split(want, items, " ")
            for (k = 1; k <= n; k++) {
                item = items[k]
                if (match(item, /[=<>]/) == 0) { print "  unparsed expectation " item; exit 1 }
                name = substr(item, 1, RSTART - 1); op = substr(item, RSTART, 1); rest = substr(item, RSTART + 1)
                if (!(name in value)) { print "  no figure " name; exit 1 }
                v = value[name] + 0
                if (op == "<") { if (!(v < rest + 0)) { print "  " name " " v " is not below " rest; exit 1 } continue }
                if (op == ">") { if (!(v > rest + 0)) { print "  " name " " v " is not above " rest; exit 1 } continue }
                split(rest, vt, "~")
                if (!number(vt[1]) || !number(vt[2])) { print "  unparsed expectation " item; exit 1 }
                d = v - vt[1]; if (d < 0) d = -d
                if (d > vt[2] + 0) { print "  " name " " v " is not within " vt[2] " of " vt[1]; exit 1 }
            }
            exit 0
        }'; then
        return 0
    fi
    echo "  figures:$got"
    echo "  wanted:  $*"
    return 1
}

# tally LABEL STATUS TEXT: one case, passed where STATUS is 0
tally() {
    if [ "$2" -eq 0 ]; then
        echo "cascade $1: $3"
        passed=$((passed + 1))
    else
        echo "cascade $1: FAILED ($3)"
        failed=$((failed + 1))
    fi
}

cascade_judge() {
    local label=$1
    shift
    cascade_check "$@"
    tally "$label" $? "held as listed"
}

# cascade_case NAME PARAM_FILE CELLS EXPECT PARAMS...
cascade_case() {
    local name=$1 param_file=$2 cells=$3 expect=$4
    shift 4
    cascade_run "$name" "$param_file" "$cells" "$@"
    cascade_judge "$name" "$cascade_root/$name/out.txt" $expect
}

# ------------------------------------------------------------
#  Section values
# ------------------------------------------------------------
# scaled_params OUT FACTOR: sections.param with every Cz and Cp times
# FACTOR, which moves the band down by that factor.
scaled_params() {
    awk -v k="$2" '{
        for (i = 1; i <= NF; i++)
            if (match($i, /^c[zp][1-6]=/)) $i = substr($i, 1, RSTART + RLENGTH - 1) (substr($i, RLENGTH + 1) * k)
        print
    }' build/arcpf/sections.param > "$1"
}
params=build/arcpf/sections.param
cells=tests/cases/section_ac/cells.sp
scaled_params "$cascade_root/shift_103.param" 1.03
scaled_params "$cascade_root/shift_250.param" 2.5

# ------------------------------------------------------------
#  Against the ideal cascade (second simulation)
# ------------------------------------------------------------
# The stand-ins have an amplifier gain of 1e4 and the ideal cascade 1e7,
# and the ideal deck reads 400 points a decade, so 0.1 dB is allowed.
ideal_run nominal "$params"
ideal_run cp6_larger "$params" 2 1.5
ideal_run cp5_larger "$params" 1.5 2
ideal_run shift_103 "$cascade_root/shift_103.param"
ideal_run shift_250 "$cascade_root/shift_250.param"
ideal=$cascade_root/ideal_nominal/out.txt
expect_against() {
    # expect_against FILE CASE: irr_full, irr_band and IRR at 1 MHz of the
    # ideal deck's CASE, read by sequences as the bench reads them, each to
    # 0.1 dB, and its ripple to 0.05 dB
    local file=$1 case=$2 value list="" name
    for name in irr_full_db irr_band_db irr_1mhz_db ripple_db; do
        value=$(figure "$file" "seq_${name}_$case")
        [ "$name" = ripple_db ] && list="$list $name=$value~0.05" || list="$list $name=$value~0.1"
    done
    echo "$list"
}
cascade_case clean "$params" "$cells" "$(expect_against "$ideal" nominal) vcm_offset_mv<0.001"
cascade_case one_cp6 "$params" "$cells" "$(expect_against "$ideal" one_cp6)" k_s6_cp_ip=2
cascade_case all_cp6 "$params" "$cells" "$(expect_against "$ideal" all_cp6)" \
    k_s6_cp_ip=2 k_s6_cp_qp=2 k_s6_cp_in=2 k_s6_cp_qn=2

# I and Q swapped in section 3 turn the wanted sequence into the image
sed 's/^\.subckt arcpf_s3 i_p q_p i_n q_n oi_p oq_p oi_n oq_n /.subckt arcpf_s3 i_p q_p i_n q_n oq_p oi_p oq_n oi_n /' \
    "$cells" > "$cascade_root/swap_iq.sp"
cascade_case swap_iq "$params" "$cascade_root/swap_iq.sp" "irr_full_db<0 irr_band_db<0"

# unequal faults in the first and the last section, in both orders
cascade_case cp6_larger "$params" "$cells" \
    "$(expect_against "$cascade_root/ideal_cp6_larger/out.txt" nominal)" k_s6_cp_ip=2 k_s5_cp_ip=1.5
cascade_case cp5_larger "$params" "$cells" \
    "$(expect_against "$cascade_root/ideal_cp5_larger/out.txt" nominal)" k_s6_cp_ip=1.5 k_s5_cp_ip=2

# ------------------------------------------------------------
#  Least IRR at a band edge
# ------------------------------------------------------------
# With every capacitor 3 % large the band moves below 10 MHz, and with
# 2.5 times below 5 MHz, so the least IRR of each band lies on its upper
# edge. Each case must also fall steeply there: the grid point 1/50 of a
# decade inside the edge, read from the ideal deck's 400-point sweep,
# lies more than 0.3 dB higher, so a reading that dropped the edge point
# or skipped its interpolation would miss the ideal figure by more than
# the 0.1 dB allowed.
edge_rise() {
    # edge_rise FILE EDGE: IRR 1/50 decade inside EDGE less IRR at EDGE, in
    # dB, each interpolated in log frequency
    awk -v edge="$2" '
        function irr_at(f,    k, t) {
            if (f >= list_f[n] * (1 - 1e-9)) return irr[n]
            for (k = 1; k < n; k++)
                if (list_f[k] <= f && list_f[k + 1] > f) {
                    t = log(f / list_f[k]) / log(list_f[k + 1] / list_f[k])
                    return irr[k] + t * (irr[k + 1] - irr[k])
                }
            return "none"
        }
        $1 ~ /^[0-9.eE+-]+$/ && $2 > 0 && $4 > 0 {
            list_f[++n] = $1 + 0; irr[n] = 20 * log($2 / $4) / log(10)
        }
        END {
            at = irr_at(edge); inner = irr_at(edge / 10 ^ (1 / 50))
            if (n < 2 || at == "none" || inner == "none") { print "none"; exit }
            printf "%.4f\n", inner - at
        }' "$1"
}
for shift in 103 250; do
    edge=$([ "$shift" = 103 ] && echo 1e7 || echo 5e6)
    rise=$(edge_rise "$cascade_root/ideal_shift_$shift/cascade_ideal_nominal.txt" "$edge")
    awk -v rise="$rise" 'BEGIN { exit !(rise ~ /^[0-9.]+$/ && rise > 0.3) }'
    tally "edge_$shift" $? "the ideal IRR rises '$rise' dB 1/50 decade inside $edge Hz, at least 0.3 wanted"
done
cascade_case edge_full "$cascade_root/shift_103.param" "$cells" \
    "$(expect_against "$cascade_root/ideal_shift_103/out.txt" nominal)"
cascade_case edge_band "$cascade_root/shift_250.param" "$cells" \
    "$(expect_against "$cascade_root/ideal_shift_250/out.txt" nominal)"

# ------------------------------------------------------------
#  Each limit, just inside and just past
# ------------------------------------------------------------
# The figures are this bench's own, held to 0.001, so only the side of
# the limit and the reading are tested here.
cascade_case full_at_limit "$params" "$cells" "irr_full_db>30 irr_full_db=30.0261~0.001" k_s6_cp_ip=1.0745
cascade_case full_past "$params" "$cells" "irr_full_db<30 irr_full_db=29.9959~0.001" k_s6_cp_ip=1.0750
cascade_case band_at_limit "$params" "$cells" "irr_band_db>30 irr_band_db=30.0110~0.001" k_s6_cp_ip=1.0800
cascade_case band_past "$params" "$cells" "irr_band_db<30 irr_band_db=29.9828~0.001" k_s6_cp_ip=1.0805
cascade_case ripple_at_limit "$params" "$cells" "ripple_db<0.5 ripple_db=0.499788~0.00001" \
    k_s6_cp_ip=1.4288 k_s6_cp_qp=1.4288 k_s6_cp_in=1.4288 k_s6_cp_qn=1.4288
cascade_case ripple_past "$params" "$cells" "ripple_db>0.5 ripple_db=0.500073~0.00001" \
    k_s6_cp_ip=1.4292 k_s6_cp_qp=1.4292 k_s6_cp_in=1.4292 k_s6_cp_qn=1.4292

# ------------------------------------------------------------
#  Outputs against vcm, by hand
# ------------------------------------------------------------
# A stand-in section whose amplifiers sit off_s above its vcm puts each
# output at 2 off_s above its input's level, mirrored about vcm. With
# section 6 first and section 5 last, sections 6 and 1 to 4 sit 2 off_s6
# from their vcm, and section 5 sits 2 (off_s5 - off_s6) from it.
cascade_case vcm_s5_worse "$params" "$cells" "vcm_offset_mv=30~0.02" off_s6=0.005 off_s5=0.020
cascade_case vcm_s6_worse "$params" "$cells" "vcm_offset_mv=40~0.02" off_s6=0.020 off_s5=0.005
cascade_case vcm_at_limit "$params" "$cells" "vcm_offset_mv<50 vcm_offset_mv=50~0.02" off_s5=0.025
cascade_case vcm_past "$params" "$cells" "vcm_offset_mv>50 vcm_offset_mv=50.02~0.02" off_s5=0.02501

# ------------------------------------------------------------
#  Missing and garbled input
# ------------------------------------------------------------
sed '/^\.subckt arcpf_s4/,/^\.ends arcpf_s4/d' "$cells" > "$cascade_root/missing_cell.sp"
cascade_case missing_cell "$params" "$cascade_root/missing_cell.sp" fail
sed 's/{cz3 \* k_s3_cz_qn}/{cz3 * k_s3_cz_qn * }/' "$cells" > "$cascade_root/garbled_value.sp"
cascade_case garbled_value "$params" "$cascade_root/garbled_value.sp" fail

# The judge itself on printed figures, one garbled and one missing,
# each of which it must refuse
sed 's/^irr_full_db = .*/irr_full_db = 33.2x/' "$cascade_root/clean/out.txt" > "$cascade_root/garbled_figure.txt"
sed '/^ripple_db = /d' "$cascade_root/clean/out.txt" > "$cascade_root/missing_figure.txt"
for broken in garbled_figure missing_figure; do
    ! cascade_check "$cascade_root/$broken.txt" "$(expect_against "$ideal" nominal)" \
        > "$cascade_root/$broken.judge"
    tally "$broken" $? "refused by the judge"
done

# ------------------------------------------------------------
#  Power-up bench on the stand-ins
# ------------------------------------------------------------
# startup_case NAME CELLS EXPECT PARAMS...: benches/cascade_startup.sp on
# the stand-ins, judged on startup_mv alone.
startup_case() {
    local name=$1 cells=$2 expect=$3 dir=$cascade_root/startup_$1 value
    shift 3
    bench_run cascade_startup "$dir" "$params" "$cells" "$@"
    value=$(sed -n 's/^startup_mv = //p' "$dir/out.txt" | tr '\n' '|')
    value=${value%|}
    awk -v value="$value" -v want="$expect" 'BEGIN {
        if (want == "fail") exit (value == "" ? 0 : 1)
        if (value !~ /^-?[0-9]+\.?[0-9]*([eE][-+]?[0-9]+)?$/) exit 1
        n = split(want, items, " ")
        for (k = 1; k <= n; k++) {
            op = substr(items[k], 1, 1); rest = substr(items[k], 2)
            if (op == "<" && !(value + 0 < rest + 0)) exit 1
            if (op == ">" && !(value + 0 > rest + 0)) exit 1
            if (op == "=") { split(rest, vt, "~"); d = value - vt[1]; if (d < 0) d = -d; if (d > vt[2] + 0) exit 1 }
        }
        exit 0
    }'
    tally "startup_$name" $? "startup_mv '$value', wanted $expect"
}

# A stand-in section 2 whose amplifiers follow its own output common mode
# with a gain of 3 has two rail states and an unstable middle, so it
# powers up latched, as an inverter OTA with a positive common-mode loop
# could.
sed 's|^Vref   ref  vcm  dc {off_s2}$|Bcm    cmraw 0 V = (V(oi_p) + V(oi_n) + V(oq_p) + V(oq_n)) / 4\
Rcm    cmraw cmf 1k\
Ccm    cmf 0 10p\
Bref   ref 0 V = max(0, min(V(vdd), V(vcm) + 3 * (V(cmf) - V(vcm))))|' "$cells" > "$cascade_root/latch_cells.sp"
startup_case clean "$cells" "<5"
startup_case latch "$cascade_root/latch_cells.sp" ">500"
startup_case s5_worse "$cells" "=30~2" off_s6=0.005 off_s5=0.020
startup_case s6_worse "$cells" "=40~2" off_s6=0.020 off_s5=0.005
# The kick's tail adds about 1.7 mV at 20 us to the hand values above,
# so the limit cases hold the bench's own figure.
startup_case at_limit "$cells" "<50 =49.988~0.002" off_s5=0.02417
startup_case past "$cells" ">50 =50.008~0.002" off_s5=0.02418
sed '/^\.subckt arcpf_s4/,/^\.ends arcpf_s4/d' "$cells" > "$cascade_root/startup_missing.sp"
startup_case missing_cell "$cascade_root/startup_missing.sp" fail
