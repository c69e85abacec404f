# pfd: linear range short of ±2π by the reset pulse

**Seen.** No bench measured the PFD's linear range, which the architecture
gives as ±2π. The pfd_cp bench now has a range deck (`benches/pfd_cp_range.sp`):
the PFD drives the pump at code 6 with out held at vmid, ref and fb come
through equal kit buffers, and the later input starts x reference periods
after the earlier one. The net charge into out a cycle is read over the 3rd
and 4th cycles. `linear_range_rad` is the smaller side of the span about zero
over which the charge rises with x and stays within 5 % of full scale (the
charge of one period on the line fitted to |x| ≤ 0.6). The sweep ends at ±1.1
periods, where the charge must have wrapped. The figure is the last grid point
inside the range, so it is a lower bound with the grid's step.

**Cause.** An edge that reaches a flop while its reset is still asserted is
lost. Past x = 1 − t/T, where t is the reset pulse plus the flop's recovery,
the next ref edge falls inside the reset that fb's edge started, so the pump
gives the wrapped charge of x − 1 instead. This holds for any tri-state PFD
with a reset delay, and the delay is needed against the dead zone. The full
±2π is therefore out of reach by construction, and the range shrinks by the
blind time over the period (0.4–0.6 ns of 8.33 ns).

**Result.** pfd_cp bench, `signoff sim signoff/olas.toml pfd_cp --corner C`.
The net charge a cycle, in fC, at each fb lag (periods) of the after runs
(cells of commit 8626da1):

| x | −1.1 | −0.95 | −0.9 | −0.85 | −0.8 | −0.5 | 0 | 0.5 | 0.8 | 0.85 | 0.9 | 0.95 | 1.1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −114 | 66 | −1043 | −985 | −928 | −581 | 3 | 587 | 939 | 998 | 1057 | −55 | 125 |
| ss | −85 | 58 | 103 | −774 | −726 | −452 | 7 | 465 | 741 | 788 | −91 | −46 | 98 |
| ff | −150 | 81 | −1323 | −1250 | −1177 | −733 | 9 | 744 | 1180 | 1253 | 1327 | −70 | 152 |

| figure | tt | ss | ff |
|---|---|---|---|
| linear_range_rad (both sides) | 5.65 (0.90 of a period) | 5.34 (0.85) | 5.65 (0.90) |
| first point lost, fb lagging and leading | 0.95 | 0.90 | 0.95 |
| range_icp_ua (slope of the fit) | 140.2 | 110.0 | 177.2 |
| pfd_ton_ns, both rails | 0.37–0.42 | 0.52–0.60 | 0.28–0.32 |
| whole bench CPU, s | 496 | 505 | 539 |

The slope agrees with the DC current of code 6 (140.4, 111.3, 176.5 µA)
within 1.2 %. The range deck's own CPU was not logged apart from the
bench's. At tt and ff the edge lies between 0.90 and 0.95 of a period, a blind
time of 0.42 to 0.83 ns, and at ss between 0.85 and 0.90, 0.83 to 1.25 ns.
This fits the reset pulse plus the flop's recovery. The before run at ss had a
15-point grid with nothing between 0.6 and 0.9 periods and gave 3.77 rad
(0.6 of a period), a bound of that grid. The crossings and the mismatch
samples were not run with this deck.

The range stays short of ±2π at every corner, by 0.63 rad at tt and ff and
0.94 rad at ss. Only a shorter reset pulse would widen it, and the pulse is
already near its 0.6 ns limit at ss.
