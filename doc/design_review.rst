Second review of the plan: cases that held
==========================================

Cases from the second review of the plan, read against the architecture
and the kit's numbers; none is simulated yet, because the shifters they
concern are not drawn.  Each stands in ``signoff/pending`` with its rule.

1. Shifters in both rows of a VGND pair, at one x
-------------------------------------------------

Held (by arithmetic, ``python -m nodomainleak.tech.kit_template | grep
island``).  A flipped kit cell in the row below puts n+ diffusion at
y = -0.235, so diff/tap.9 (0.34) keeps the island's bottom at y >= 0.105,
above the -0.035 that nwell.2a alone allows.  A flipped shifter below at the
same x then has its island 0.21 away, under nwell.2a's 1.27, and no island
height fits between (1.26 - 0.635 = 0.625 is under nwell.1's 0.84).  Rule
for the shifters: the island's bottom is at y >= 0.105; shifters stand in
one row orientation only (the column in every second row, no ``SYMMETRY X``
that lets a placer flip them into a VGND pair); abutment cases with two
shifters, flipped and offset sideways, join the abutment check.

2. No gating row for low LOWVDD under high VPWR
-----------------------------------------------

Held.  The plan's ``lowvdd_min`` at VPWR = 1.95 V is reported only, and
``swing`` runs where both supplies move together, so a shifter that fails to
flip at LOWVDD 1.08 V under VPWR 1.95 V passes.  Rule: a gating row, the
lowest switching LOWVDD at VPWR = 1.95 V at most 1.08 V, at each corner's
process and at slow NMOS with fast PMOS, cold.

3. The static-current limit scales with the fault it should catch
-----------------------------------------------------------------

Held.  A multiple of the same cell's measured leakage grows with the crowbar
current it is meant to catch once the cell is characterised normally.  Rule:
the ``static`` row bounds VPWR's current by an absolute figure per corner,
with A low and with A high.
