# ----------------------------------------------------------------------------------------------
# cli_cases.toml: bad input and failing tools, with the exit code and message expected
# ----------------------------------------------------------------------------------------------
# {tmp} is a fresh folder, {file} a plain file in it and {deep} an expression of 330 nested
# parentheses. bin = "fail" puts a klayout that exits 1 first on PATH, "garbage" one that writes a
# bad GDS, and "none" a PATH without ngspice.

# Unbounded work
[[case]]
name    = "cell_width_beyond_fingers"
args    = ["cell", "inv", "--rstar", "1e-30", "-o", "{tmp}"]
exit    = 2
message = "8 fingers of a slice hold"

[[case]]
name    = "size_width_beyond_fingers"
args    = ["size", "!A", "--rn0", "10k", "--rp0", "20k", "--rstar", "1e-30"]
exit    = 2
message = "8 fingers of a slice hold"

[[case]]
name    = "size_ratio_beyond_fingers"
args    = ["size", "!(A*B)", "--r", "10meg"]
exit    = 2
message = "8 fingers of a slice hold"

[[case]]
name    = "size_eighteen_inputs"
args    = ["size", "!(A1*B1+A2*B2+A3*B3+A4*B4+A5*B5+A6*B6+A7*B7+A8*B8+A9*B9)", "--r", "2"]
exit    = 2
message = "18 inputs, the unateness check takes at most 16"

# Tracebacks instead of one line
[[case]]
name    = "deep_parentheses"
args    = ["size", "{deep}", "--r", "2"]
exit    = 2
message = "nests deeper than 64 levels"

[[case]]
name    = "many_negations"
args    = ["size", "{negations}", "--r", "2"]
exit    = 2
message = "nests deeper than 64 levels"

[[case]]
name    = "rn0_overflow"
args    = ["size", "!A", "--rn0", "1e400", "--rp0", "20k", "--rstar", "10k"]
exit    = 2
message = "not a finite number"

[[case]]
name    = "ratio_overflow"
args    = ["size", "!A", "--r", "1e400"]
exit    = 2
message = "not a finite number"

[[case]]
name    = "rstar_overflow"
args    = ["size", "!A", "--rn0", "10k", "--rp0", "20k", "--rstar", "1e400"]
exit    = 2
message = "not a finite number"

[[case]]
name    = "output_is_a_file"
args    = ["cell", "inv", "--rstar", "10k", "-o", "{file}"]
exit    = 2
message = "not a folder"

[[case]]
name    = "output_under_proc"
args    = ["cell", "inv", "--rstar", "10k", "-o", "/proc/zu"]
exit    = 2
message = "output folder /proc/zu"

[[case]]
name    = "output_under_a_file"
args    = ["cell", "inv", "--rstar", "10k", "-o", "{file}/x"]
exit    = 2
message = "Not a directory"

[[case]]
name    = "calib_output_checked_first"
args    = ["calib", "--corner", "tt", "--out", "/proc/zu"]
bin     = "none"
exit    = 2
message = "output folder /proc/zu"

[[case]]
name    = "klayout_exits_one"
args    = ["cell", "inv", "--rstar", "10k", "-o", "{tmp}"]
bin     = "fail"
exit    = 1
message = "klayout failed drawing inv.gds"
log     = "{tmp}/inv.klayout.log"

[[case]]
name    = "klayout_writes_bad_gds"
args    = ["cell", "inv", "--rstar", "10k", "-o", "{tmp}"]
bin     = "garbage"
exit    = 1
message = "GDS inv.gds unreadable"
log     = "{tmp}/inv.klayout.log"

# Confusing results
[[case]]
name    = "negative_rstar"
args    = ["size", "!A", "--rn0", "10k", "--rp0", "20k", "--rstar", "-5k"]
exit    = 2
message = "resistance -5k: must be above zero"

[[case]]
name    = "misspelt_command"
args    = ["sise"]
exit    = 2
message = "invalid choice: 'sise'"

[[case]]
name    = "empty_output"
args    = ["cell", "inv", "--rstar", "10k", "-o", ""]
exit    = 2
message = "-o names no folder"

[[case]]
name    = "capacitance_unit_for_resistance"
args    = ["size", "!A", "--rn0", "10kF", "--rp0", "20k", "--rstar", "10k"]
exit    = 2
message = "unit 'f' not taken here"

[[case]]
name    = "empty_pdk_root"
args    = ["cell", "inv", "--rstar", "10k", "-o", "{tmp}"]
env     = {PDK_ROOT = ""}
exit    = 2
message = "PDK_ROOT: set but empty"

[[case]]
name    = "milli_named_in_help"
args    = ["size", "--help"]
exit    = 0
output  = "m and M are milli"

[[case]]
name    = "tap_says_why_no_verilog"
args    = ["cell", "zu_end", "-o", "{tmp}"]
exit    = 0
output  = "zu_end: no Verilog model, a tap slice has no logic"
