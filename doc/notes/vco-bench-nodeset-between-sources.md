# VCO bench: a nodeset between two sources ended every table run

**Seen.** The first vco bench with a class switch inside a running
transient (a 0 V source Vcs under the class source Vc, so that `alter`
can pull vint_c low during a pause): at tt -40 C and tt 125 C every run
of the table deck printed "doAnalyses: out of memory" and no figures, and
the bench stopped on its first missing measure. The third deck, which has
no nodesets, ran through.

**Cause.** The table deck takes every node of the reset code's operating
point as a `.nodeset`, and vcs, the node between Vc and Vcs, got one too.
A development deck of the first table point at tt -40 C ran out of memory
with that nodeset alone and ran through without it; a nodeset on vtf (the
class-B hold source's node, one source to ground) is harmless.

**Fix.** The bench leaves vcs out of the nodesets (NO_NODESET), and a unit
test ties that list to the deck's series source.
