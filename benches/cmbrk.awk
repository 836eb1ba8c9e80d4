# ============================================================
#  cmbrk.awk   break the OTA's common-mode loop at the averaging gates
# ============================================================
# Reads a netlist holding .subckt ota and writes it with that subcircuit
# renamed ota_cmbrk and two more ports, cmbrk_gp and cmbrk_gn: the gates
# of the output averaging inverters (devices with the gate on outp or
# outn and a drain or source on cmo), which leave the output nets. Their
# old taps stay on the output nets' resistor meshes with nothing else on
# them. Continued lines are joined; other lines pass unchanged.
# Exits 1 unless each side has exactly one nfet and one pfet gate moved,
# or unless the input holds exactly one subcircuit named ota.

function is_net(node, name) {
  return node == name || index(node, name "__") == 1
}

function handle(line,   f, n, low, side, kind, k) {
  if (line == "") return
  low = tolower(line)
  if (low ~ /^\.subckt[ \t]+ota([ \t]|$)/) {
    insub = 1
    found++
    sub(/[ \t]+ota([ \t]|$)/, " ota_cmbrk ", line)
    print line " cmbrk_gp cmbrk_gn"
    return
  }
  if (insub && low ~ /^\.ends/) {
    insub = 0
    print line
    return
  }
  n = split(line, f, /[ \t]+/)
  if (insub && f[1] ~ /^[Xx]/ && n >= 6) {
    side = ""
    if (is_net(f[3], "outp") && (is_net(f[2], "cmo") || is_net(f[4], "cmo"))) side = "p"
    if (is_net(f[3], "outn") && (is_net(f[2], "cmo") || is_net(f[4], "cmo"))) side = "n"
    if (side != "") {
      kind = "?"
      if (f[6] ~ /nfet/) kind = "n"
      if (f[6] ~ /pfet/) kind = "p"
      count[side kind]++
      f[3] = "cmbrk_g" side
      line = f[1]
      for (k = 2; k <= n; k++) line = line " " f[k]
    }
  }
  print line
}

BEGIN { insub = 0; found = 0; logical = "" }

/^\+/ { logical = logical " " substr($0, 2); next }

{ handle(logical); logical = $0 }

END {
  handle(logical)
  bad = 0
  if (found != 1) {
    print "cmbrk.awk: " found " subcircuits named ota, not one" > "/dev/stderr"
    bad = 1
  }
  for (s = 1; s <= 2; s++) {
    side = (s == 1) ? "p" : "n"
    if (count[side "n"] != 1 || count[side "p"] != 1 || count[side "?"] != 0) {
      printf "cmbrk.awk: side %s has %d nfet, %d pfet and %d other averaging gates, not one nfet and one pfet\n", \
        side, count[side "n"], count[side "p"], count[side "?"] > "/dev/stderr"
      bad = 1
    }
  }
  exit bad
}
