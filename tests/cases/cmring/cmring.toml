# ============================================================
#  cmring.toml   common-mode margin against ringing, schematic runs
# ============================================================
# Run by tests/run with signoff sim --schematic at the typical corner,
# once on the design (-D dir=blocks/ota) and once on the copy that
# tests/cases/cmring/low_cm_margin.patch changes (-D dir=build/test/cmring).
# It has no rows and is never signed off.
include = "signoff/ota.limits.toml"

[vars]
dir = "blocks/ota"

[library]
cells      = ["ota"]
layout     = "build/gds/{cell}.gds"
schematic  = "$dir/{cell}.spice"
parasitics = "rc"

[[cell]]
name  = "ota"
ports = "inp inn outp outn vdd vss"

[spice]
init = ["set num_threads=1"]

[[bench]]
name    = "ota_cmloop"
command = "sh benches/ota_cmloop.sh"
cell    = "ota"
minutes = 1

[[bench]]
name     = "ota_cmring"
deck     = "benches/ota_cmring.sp"
minutes  = 1
may_fail = ["ring_period"]

[[bench]]
name    = "ota_loop_s1"
deck    = "benches/ota_loop_s1.sp"
minutes = 1
