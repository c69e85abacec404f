# pfd: reset pulse over 0.6 ns at ss after skewing the rails

**Seen.** pfd_cp bench, ss (1.71 V, 125 °C): pfd_ton_ns 0.657 (window
0.25–0.6 ns) once the last splitter stages were skewed for make-before-break
(the note on the pump's charge sharing); ff gave 0.33 ns.

**Cause.** t_on is read where the pump sees it, on upb (low) and dn (high). The
slow edges of the skewed stages add about 0.1 ns at ss, on top of a delay line
of two inverters with a 0.22 µm first stage.

**Fix.** The delay line's inverters went to 0.15 µm length and 1/2 µm widths and
the skew was eased (slow devices 1.4 µm pfet, 0.7 µm nfet). pfd_cp bench, t_on
of the two rails: 0.36–0.42 ns tt, 0.49–0.58 ns ss, 0.27–0.33 ns ff. The ss end
has only ~20 ps of margin; the kit flip-flop alone is 0.35 ns there.

**Later.** With the pump of R-6 and R-8 and the eased splitter skew (up and
upb pfets 2.4 µm, dn and dnb nfets 1.2 µm), the pfd_cp bench gives t_on of
0.28–0.34 ns at ff, 0.37–0.42 ns at tt and 0.52–0.60 ns at ss (125 °C), the
ss end still ~3 ps inside its limit.
