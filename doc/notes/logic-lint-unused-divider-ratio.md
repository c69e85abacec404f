# Lint: the divider ratio was unused in the RTL

**Seen.** Without its waiver, `verilator --lint-only -Wall` over rtl/
reported UNUSEDPARAM on N_DIV in the package. The package is the one place
the constants live, and the model reads N_DIV from it, but no RTL used it.

**Fix (c05b24c).** N_DIV is read back over SPI in a new read-only register, DIV at
0x05, so the host can check the ratio it computes frequencies with. The
waiver is gone, and the full lint (Verilator -Wall and yosys read_slang
-Weverything, which also found two sign conversions in the lock detector)
reports no warning (lint_warnings = 0 in `signoff sim
signoff/olas.toml logic` at c05b24c).
