# olas_ctrl: the control logic (not built yet)

The SystemVerilog control logic is not written yet; it stands in
`signoff/pending` (rows logic_bench and flow_*, and the item `rtl_olas_ctrl`).
Its function, ports and clock domains are those of the architecture (Control
logic). This page holds the rules the logic must keep beyond that text,
each from a review case that held for the plan.

## Reference mux: a switch must not clock clk_half with a runt

Case (second review of the plan, case 1): the loop is locked on ref_a, both
references run, and ref_b is chosen over SPI. The restart clears ref_a's
enable asynchronously, at a time unrelated to ref_a; if it lands just after
ref_a rises, the mux output falls after a fraction of a nanosecond. That runt
clocks the ref/2 flip-flop, which can go metastable and put a bad edge on
clk_half while the sequencer, search and lock-detect flip-flops are live
(bias and VCO stay on in SEARCH). Zero-delay RTL runs and static timing do not
show it.

Rules for the design:
- On a change of reference (restart or ref_sel), the ref/2 divider and every
  clk_half flip-flop are held in asynchronous reset from before the old
  enable clears until the new reference runs.
- That reset is released synchronously to the new reference, after two of its
  cycles, through a two-flop synchroniser named in the crossings list.
- The enables may still clear asynchronously (DR-7: a stopped reference can't
  clear its own enable); the held reset is what keeps a runt from reaching
  clk_half.
- The logic bench gets a case that clears the enable at a swept offset
  (0 to 0.5 ns) after a ref_a edge, with unit delays on the mux, and checks
  that clk_half's flip-flops keep a legal state and that the sequencer
  restarts from SEARCH.
