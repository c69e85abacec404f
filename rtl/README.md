# olas_ctrl: the control logic

The logic starts the loop, picks the VCO's bank code, watches lock and the
reference, and holds the registers that the host reaches over SPI. It runs
at half the reference rate (clk_half, 60 or 62.5 MHz). The VCO's own fb
clock carries the edge counter and the reference watchdog, so both keep
working when the reference is gone. Every constant that verification needs
is in `olas_pkg.sv`, which the loop model reads as well.

| file | contents |
|---|---|
| olas_ctrl.sv | top: the four domains and the output gating |
| olas_clocks.sv, olas_ref_enable.sv, olas_ref_gate.sv | reference mux, clk_half reset, ref/2 divider |
| olas_sequencer.sv | start-up and lock state machine, configuration capture |
| olas_search.sv | band search |
| olas_lock_detect.sv | running-sum lock detector |
| olas_fb_monitor.sv | Gray count of fb edges, reference watchdog, warm flag |
| olas_spi.sv | SPI registers and status |
| olas_sync.sv, olas_reset_sync.sv | two-flop synchroniser, reset synchroniser |

## Ports

| port | dir | domain | function |
|---|---|---|---|
| ref_a, ref_b | in | own | 120 and 125 MHz references |
| rst_n | in | async | reset, low active; clears every domain |
| fb | in | fb | divided VCO, about the reference rate |
| ready | in | async | bias currents within 2 % |
| spi_sclk, spi_csn, spi_mosi | in | spi_sclk | SPI mode 0 |
| ref | out | ref | mux output to the PFD, the function of the kit's a22o: (ref_a & en_a) \| (ref_b & en_b) |
| spi_miso | out | spi_sclk | read data, 0 while spi_csn is high |
| bank[3:0] | out | clk_half | VCO bank code, code 0 the highest frequency |
| icp[3:0] | out | spi_sclk | pump code, Icp = 20 µA × (code + 1) |
| en_bias | out | clk_half, fb | bias enable |
| en_vco, en_div, en_buf | out | clk_half, fb | VCO, divider and output buffer enables |
| en_cp | out | clk_half, fb | pump enable |
| hold | out | clk_half, fb | holds vctrl and the filter's R–C1 node at vmid |
| vint_c | out | clk_half, fb | VCO class C |
| locked | out | clk_half, fb | lock detected and the reference present |

`ref` is an SV keyword, so the port is the escaped identifier `\ref`; the
netlist and the PFD see `ref`. Outputs marked with two domains are an OR or
AND of one flip-flop from each (see Outputs); no flip-flop in the logic
samples them.

## Clock domains

| domain | clock | reset | contents |
|---|---|---|---|
| ref_a, ref_b | each reference | rst_n through u_rst of its enable | the mux enable of that input |
| clk_half | ref / 2 | held through every reference change (Reference mux) | sequencer, search, lock detect |
| fb | fb | rst_n through u_fb.u_rst | Gray edge counter, watchdog, warm flag |
| spi_sclk | spi_sclk | rst_n; the frame also by spi_csn | registers, status read |

## Crossings

Every crossing is a two-flop synchroniser (olas_sync, or olas_reset_sync for
a reset), or a held value read under a synchronised toggle. Instance paths
are from olas_ctrl.

| synchroniser | from | to | what crosses |
|---|---|---|---|
| u_clocks.u_en_a.u_rst, u_en_b.u_rst | rst_n | ref_a, ref_b | reset release |
| u_clocks.u_en_a.u_sync_sel, u_en_b.u_sync_sel | spi_sclk | ref_a, ref_b | ref_sel |
| u_clocks.u_en_a.u_sync_switch, u_en_b.u_sync_switch | spi_sclk | ref_a, ref_b | switch toggle |
| u_clocks.u_en_a.u_sync_other | ref_b | ref_a | en_b |
| u_clocks.u_en_b.u_sync_other | ref_a | ref_b | en_a |
| u_clocks.u_sync_half_reset | rst_n, spi_sclk, ref_a, ref_b | clk_half | clk_half reset, released on the second edge of the new reference |
| u_fb.u_rst | rst_n | fb | reset release |
| u_fb.u_sync_heartbeat | clk_half | fb | toggle every clk_half cycle, for the watchdog |
| u_fb.u_sync_switching | spi_sclk (switch_hold) | fb | watchdog off while a switch or restart is in progress |
| u_fb.u_sync_wd_ack | clk_half | fb | watchdog handshake, acknowledge |
| u_fb.u_sync_warm | clk_half | fb | bias and VCO up |
| u_fb.u_sync_lost_clear | spi_sclk | fb | ref_lost clear toggle |
| u_seq.u_sync_ready | bias block | clk_half | ready |
| u_seq.u_sync_wd_hold | fb | clk_half | watchdog handshake, request |
| u_seq.u_sync_vco_up | fb | clk_half | warm flag back, for a warm restart |
| u_seq.u_sync_cfg | spi_sclk | clk_half | configuration toggle; auto_relock, override enable and code are held values taken on it |
| u_seq.u_sync_lol_clear | spi_sclk | clk_half | loss-of-lock clear toggle |
| u_seq.u_sync_fb_count | fb | clk_half | 10-bit Gray count of fb edges |
| u_spi.u_sync_status | clk_half, fb | spi_sclk | status bits; the chosen code is a held value, valid while busy is 0 |

Three paths are asynchronous by design and carry no synchroniser. The mux
enables clear asynchronously from spi_sclk (select and switch toggle) and
from rst_n; each enable sets only from its own domain's synchronised
state, which is low whenever the clear releases. switch_hold in the
spi_sclk domain clears asynchronously once both enables are off. icp goes
from the pump register straight to the output.

## Reference mux

Each input has an enable flip-flop clocked on the falling edge of its own
reference, so an enable only sets while its reference is low. An enable
clears at once on rst_n, on deselection and on a pending switch, even with
its reference stopped, so a switch needs only the new clock (DR-7). The new
enable sets two edges after the old one is seen off (u_sync_other) and the
switch toggle is seen (u_sync_switch), about four cycles of the new
reference.

A clear that lands while the old reference is high cuts its pulse short,
and that runt reaches `ref` (the design review, DR2-1). The
ref/2 divider and every clk_half flip-flop are therefore held in
asynchronous reset from before the old enable clears until the new
reference runs:
- the write that changes ref_sel or sets restart raises switch_hold on its
  16th rising sclk edge, which starts the clk_half reset;
- the mux sees the new select and switch toggle only on the following
  falling sclk edge, where the old enable clears;
- switch_hold ends once both enables are off, where the reset term of the
  mux itself (no enable on) has taken over;
- the reset is released by u_sync_half_reset on the second rising edge of
  the new reference, and the divider's first edge comes one reference
  period later.

The half SPI period between the two sclk edges must exceed one reference
period, so spi_sclk must not exceed 25 MHz. While the reset is held, the
bias, VCO, divider and buffer enables and vint_c stay on through the fb
domain's warm flag (Outputs), and the sequencer restarts from SEARCH.

## Sequencer

| state | hold | en_bias | en_vco, en_div, en_buf | vint_c | en_cp | leaves to |
|---|---|---|---|---|---|---|
| OFF | 1 | 0 | 0 | 0 | 0 | BIAS, or SEARCH when warm, after 3 cycles and the first configuration capture |
| BIAS | 1 | 1 | 0 | 0 | 0 | VCO on ready |
| VCO | 1 | 1 | 1 | 0, then 1 after VCO_WAIT/2 reference cycles | 0 | SEARCH after VCO_WAIT reference cycles |
| SEARCH | 1 | 1 | 1 | 1 | 0 | CLOSE when the search ends |
| CLOSE | 0 | 1 | 1 | 1 | 1 | WAIT_LOCK after one cycle, unless a relock is due |
| WAIT_LOCK | 0 | 1 | 1 | 1 | 1 | LOCKED on LOCK_WINDOWS good windows; SEARCH on a timeout of LOCK_TIMEOUT windows |
| LOCKED | 0 | 1 | 1 | 1 | 1 | SEARCH on loss of lock with auto_relock; else WAIT_LOCK without the timeout |

From SEARCH, CLOSE, WAIT_LOCK and LOCKED the sequencer goes back to SEARCH
when the watchdog has fired and the reference is back, and when the bank
override changes. CLOSE must honour this too, because the override's
change is seen for one cycle only (the design review, R-32). Every entry
to SEARCH goes straight to CLOSE while the override is enabled, with the
override code on the bank (DR-6, DR-8). Outputs are registered from the
next state.

## Band search

The search runs exactly as the model's band_search: four decisions MSB
first (windows W_COARSE for bits 3 and 2, W_FINE for bits 1 and 0), each
keeping its bit when the trial code counts at least the window; a fifth
W_FINE window on the other code of the pair (c, c + 1), keeping the one
whose count lies nearer W_FINE (the lower on a tie); no fifth window when
code 15 was kept, search_fail = count > W_FINE; search_fail with code 0
when code 0 counts below W_FINE. The first trial is code 8.

The count is taken from the Gray count of fb edges (u_seq.u_sync_fb_count)
at the clk_half edges that open and close the window, so it is exactly the
fb edges between two reference edges W reference cycles apart. The
synchroniser delivers it two clk_half edges (W_READ = 4 reference cycles)
after the window closes. We fold that read into the gap between windows,
so the search takes search_cycles(params) reference cycles exactly, as
the model's lock time assumes, and every window follows W_GAP cycles after
the previous one:

| step | reference cycles |
|---|---|
| trial code on the bank, settling | W_GAP − W_READ = 4 |
| window | W_COARSE or W_FINE |
| count read, decision, next code on the bank | W_READ = 4 |

A trial code therefore settles for 4 reference cycles before its window,
not W_GAP; vctrl and the bias have been held since BIAS (DR-8), and the
bank switch itself settles within a few tank cycles.

## Lock detect and watchdog

Lock windows are W_LOCK reference cycles, back to back from the first
WAIT_LOCK edge. Each adds (count − W_LOCK) to a running sum since CLOSE.
A window with |sum| ≤ 1 counts as good; LOCK_WINDOWS good windows in a
row give LOCKED. A window with |sum| ≥ 2 is a slip: loss of lock is
flagged (also in WAIT_LOCK) and the sum and the good count restart. In
exact lock the sum stays within ±1 whatever the phase at CLOSE, because it
counts whole fb edges and the loop settles onto one.

LOCK_WINDOWS is 12, not 4. A 1e-3 error drifts
0.26 counts a window, and the loop's pull-in after CLOSE can move the sum
by up to one count, so 2 counts of loss are certain only after 12 windows
(note logic-lock-windows). locked therefore rises 12 windows,
25.6 µs at 120 MHz, after CLOSE.

The watchdog counts fb cycles without a clk_half heartbeat. After WATCHDOG
of them it sets ref_lost (sticky) and wd_hold, which asserts hold, clears
locked and en_cp at the outputs without clk_half (DR-7). wd_hold stays
until the clk_half domain acknowledges it, which it does once the
reference is back, and the sequencer then searches again.

The watchdog is held only while a switch or restart is in progress, that is
while switch_hold is set (from the write until both mux enables are off)
and two fb cycles after. The new reference then has WATCHDOG fb cycles to
restart clk_half's heartbeat; in the bench's switch cases the count reaches
7 of the 16. A switch to a stopped reference therefore sets ref_lost (the
design review, R-36).

## Outputs

| output | value |
|---|---|
| en_bias, en_vco, en_div, en_buf, vint_c | sequencer's flip-flop OR the fb domain's warm flag |
| hold | sequencer's OR wd_hold |
| en_cp | sequencer's AND NOT wd_hold |
| locked | sequencer's AND NOT wd_hold |

The warm flag is set once the sequencer leaves VCO and is cleared only by
rst_n, so a reference change never switches the analog off.

## Registers

SPI mode 0: MOSI is sampled on rising sclk edges and MISO changes on
falling ones. A frame is 16 bits, MSB first: R/W (1 reads), 7-bit address,
8-bit data. A write takes effect on the 16th rising edge; read data is
shifted out from the 8th falling edge. All registers reset on rst_n.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 ref_sel | RW | 0 | 0 ref_a, 1 ref_b; a change restarts from SEARCH |
| | | 1 auto_relock | RW | 1 | search again on loss of lock |
| | | 2 restart | W | 0 | 1 restarts the mux and the sequencer from SEARCH; reads 0 |
| 0x01 | BANK | 3:0 override code | RW | 0 | |
| | | 4 override enable | RW | 0 | skip the search, use the override code |
| 0x02 | PUMP | 3:0 pump code | RW | 6 | drives icp |
| 0x03 | STATUS | 0 locked | R | 0 | |
| | | 1 loss of lock | R, W1C | 0 | sticky |
| | | 2 ref_lost | R, W1C | 0 | sticky |
| | | 3 search_fail | R | 0 | no code brackets the target |
| | | 4 busy | R | 1 | loop not closed; the chosen code is valid while 0 |
| 0x04 | CODE | 3:0 chosen code | R | 8 | the bank code |
| 0x05 | DIV | 7:0 divider ratio | R | 32 | N_DIV, VCO periods per fb period |

A reference change also clears loss of lock, since it resets clk_half.
Status bits are synchronised on sclk, so they are read fresh from the
third rising edge of a frame on.

## Verification

The bench (tb/, cocotb 2.1.0 with Icarus Verilog 13) closes its loops
around the model. fb runs at f_vco(code, vctrl) / N_DIV from the vco
bench's code tables at tt, ss and ff, with vctrl at vmid while hold is
asserted. The tables (tests/cases/vco_codes_*.txt) are written by
tb/code_tables.py from `signoff sim signoff/olas.toml vco --corner C` at
each corner's own temperature, and their first line names that run. Once
the loop is closed on a target inside the code's window, fb's edges come
from the model's phase transient (olas_model.phase_transient) with these
values:
- Icp = 20 µA × (icp + 1) from the pump register, so the loop's gain
  follows the register;
- R, C1 and C2 of the model's design values, the divider's 0.6 ns and a
  0.37 ns PFD reset;
- Kvco from the table's slope at the lock point;
- the start at the code's frequency for the vctrl where the loop closes.

In lock fb settles 3 ps behind the reference at the PFD, as a static lag. Outside
the window vctrl runs to the nearer rail, and with the reference stopped
to ground. Every search is checked against olas_model.band_search on the
counts the logic measured, each count against the exact ratio (floor or
ceil), and its duration against search_cycles within 2 reference cycles.
The mux's output gate has a 0.1 ns delay in the bench
(tb/olas_ref_gate_delay.sv), so a late clear leaves a real runt on ref.

The bench also lints the logic. `verilator --lint-only -Wall` and yosys
`read_slang -Weverything` run over every file in rtl/ with olas_ctrl on
top, and lint_warnings is the sum of their warnings and errors. No file
carries a waiver. The plain Icarus test (tb/olas_reset_tb.sv) checks every
output with $isunknown each nanosecond from reset on, through a STATUS
read, a switch to ref_b, a CODE read on ref_b and a second reset.

Results of `signoff sim signoff/olas.toml logic` at c05b24c (RTL
simulation around the model): 65 cases, failures = 0,
reset_unknown_outputs = 0 (8150 samples, 5100 during SPI frames, 4019 on
ref_b), lint_warnings = 0, 54.5 CPU seconds.

| cases | what is checked | result |
|---|---|---|
| boundary_01..15, kept and rejected (30) | target with the trial code counting W + 0.01 and W − 1.01 at tt | each count exact, choice and duration as the model; 552 cycles |
| end_code_0, end_code_15 | target on code 0 (128.01 counts), on code 15 (128) | 0 and 15, no search_fail; 552 and 416 cycles |
| no_code_above, no_code_below | target 2 % beyond code 0 at 1.4 V, below code 15 at 0.4 V | search_fail, closes on 0 and 15, vctrl at a rail, never locked; new search 32 windows after CLOSE |
| lock_3840_tt, _ss, _ff | 120 MHz reference | codes 8, 6, 10 (at ff the vco bench names 11; counts of 129 and 127 tie and the lower code is kept, the design review, R-39); start-up timing; locked 12.0 windows after CLOSE |
| lock_4000_tt, _ss, _ff | 125 MHz reference | codes 5, 4, 8; locked 12.0 windows after CLOSE |
| fb_off_p1e3, _m1e3, _p5e3, _m5e3 | fb off by ±1e-3, ±5e-3 | never locked in 16 windows, loss of lock flagged |
| jitter_200ps | exact frequency, ±200 ps edge jitter | locked, kept for 10 windows |
| slip_auto_relock, slip_no_relock | 5e-3 error after lock | new search; without auto_relock no search, locked again |
| ref_a_missing_from_reset | ref_a held low, ref_b chosen over SPI | locks on ref_b with code 5 |
| ref_stops_locked, ref_stops_in_search | ref_a stops | hold, locked low, ref_lost; relocks on ref_a, or on ref_b chosen over SPI |
| switch_to_stopped_ref_b | ref_b chosen while locked on ref_a, ref_b stopped | hold, locked low, ref_lost; locks on ref_a chosen again |
| switch_000ps..500ps (6) | ref_b chosen while locked, old enable cleared 0–0.5 ns after a ref_a edge | runts of 0.1–0.5 ns on ref only inside the clk_half reset; clk_half pulses ≥ 8 ns; watchdog count at most 7 of 16, no ref_lost; SEARCH on ref_b |
| bank_override | override before start-up, off, on while locked | no search under override; a search when it is cleared; new code with no search |
| override_in_close | BANK written so that the sequencer takes it in the CLOSE cycle | closes again on the override code 9 and locks there |
| restart_locked | restart bit while locked | new search, locked again; the bit reads 0 |
| clear_loss_of_lock | loss of lock after a slip, cleared by W1C | a write of 0 keeps it, a write of 1 clears it, locked stays |
| pump_code | icp after reset and a write while locked | 6 after reset, 11 after a write, PUMP reads 11, lock kept |
| pump_default_pull_in, pump_weak_pull_in | override code 6 at 120 MHz, 125 MHz above the target at vmid, pump code 6 and 0 | code 6: no slip, locked 12.0 windows after CLOSE; code 0: the model's loop slips 3 cycles, loss of lock flagged, locked 13.0 windows after CLOSE |
| reset_in_search | rst_n during the search | outputs at their reset values, start-up again from BIAS |

From reset to locked the same run reads 30.89 µs at 120 MHz and 29.68 µs at
125 MHz (reset_to_locked_us_3840 and _4000, the worst of the three
corners, with ready 200 ns after en_bias). The lock time that the
specification limits (lock_time, 12 µs) is the model's phase settling
from reset. The locked flag comes 12 lock windows after CLOSE, 25.6 µs at
120 MHz, because it must see a 1e-3 error (the note "Lock detect: four windows
cannot see a 1e-3 frequency error").
A faster lock qualification is later work.

The planted fault tests/faults/logic_search_compare.patch (a bit kept only
above the window) fails 43 of the 65 cases on a copy of c05b24c.
tests/test_logic_mutants.py applies two more deliberate bugs of the design
review, R-33, to copies and runs the whole bench on each. With the restart
bit's decode removed (logic_restart_decode.patch) restart_locked fails,
and with the loss-of-lock clear removed (logic_lol_clear.patch)
clear_loss_of_lock fails.
