# Substrate bench network

The benches see the substrate around the macro as the subcircuit `substrate` in
benches/substrate.spice, with ports AGG, SENSE, FB, MON, INJ, VICT and TAP. It is written
by tools/substrate.py from substrate/geometry.toml (`make substrate`) and is not edited by
hand. Extraction gives no substrate coupling, so this network is the only model of it.

## Geometry

All contacts are p+ taps on the top surface of a block of 400 um by 300 um by 200 um with
a floating backside and floating sides. The rings are square and centred on the victim
region at (200, 150).

| Contact | Geometry (um) |
|---|---|
| AGG | tap array 100 by 100 on the left edge, centred at (50, 150) |
| INJ | two 20 by 20 taps centred at (200, 25) and (200, 275), joined, 125 either side of the centre on the line through VICT and MON |
| FB | ring 2 wide, inner edge 12 from the centre |
| SENSE | ring 2 wide, 24 outside FB (inner edge 38 from the centre) |
| VICT, MON | 5 by 5 taps at (200, 142) and (200, 158), mirror images about the aggressor axis |
| TAP | the macro's VSS taps, 30 by 30, on the axis 20 beyond the sense ring |

AGG is driven through 50 ohm and VICT is loaded with 50 ohm, as in a p+ to p+ isolation
test structure. TAP is tied to VSS. The baseline is the same network with SENSE and FB
tied to VSS and with MON and INJ left open, so the idle macro's load on MON and INJ counts
as part of the guard.

The feedback ring sits tight around the victim and the sense ring well outside it. With
the rings 2 um apart, as first planned, the feedback ring moves the sense ring almost as
much as the victim, so no ring drive reaches a null (design_review.rst, S1).

INJ is placed for two things at once. Its null at MON must match the aggressor's null at
VICT, and the injector's limited swing must move SENSE enough to give a calibration
signal above the noise. One LSB at MON is the code step times the guard's own part of
MON, which follows V(SENSE), so the signal is set by the tone at SENSE (at most 10 mV
peak) and not by where INJ sits. What INJ's place sets is how much of the injector's
swing reaches SENSE:

| INJ (follower model, 50 ohm cm, coarse mesh) | V(SENSE)/V(INJ) | MON's null against VICT's |
|---|---|---|
| 10 by 10 in a 40 by 40 hole of AGG (first cut) | 0.35 % | -0.2 % |
| 4 by 80 bar at x = 120 to 140, between AGG and the sense ring | 3.4 to 5.4 % | -12 to -24 % |
| pair of 10 by 10 taps at (x, 150 +- 70) | 2.4 to 3.5 % | -6 to -12 % |
| pair of 10 by 10 taps at (200, 150 +- 125) | 2.5 % | -0.1 % |

In the hole, AGG takes most of INJ's current. A tap between AGG and the rings reaches
SENSE well, but its field curves across the rings, so the sense ring collects more of it
than a far source would and MON's null falls below VICT's. A pair of taps above and below
the rings on the line through VICT and MON curves the field the other way, and at 125 um
from the centre the two effects cancel. Near there the null moves by 0.2 to 0.3 % per
5 um of spacing. The taps are 20 um square to halve INJ's resistance; the size moves the
null by 0.05 %. With the aggressor's hole no longer needed, AGG is a full array. The taps
sit 15 um from the block's floating sides, so the match holds for the block as drawn, and
a larger block needs the spacing solved again.

## Method

The block is meshed with a tensor grid that has a line on every contact edge, 0.5 um
cells at the edges and cells growing by 1.35 up to 12 um away from them, and 26 layers
growing from 0.5 um at the surface (191 by 196 by 26 nodes). Each node's control volume
gives the conductances to its neighbours, the surface nodes inside a contact are merged
into one node, and the network is reduced onto the contacts (Kron reduction, with an
algebraic multigrid solve for each contact). Rows of the result sum to zero because the
backside floats.

Every branch of the full mesh between the seven ports is written as a resistor that
scales with the deck's `rho_sub`, with a parallel capacitor C = rho eps_si G. Every branch
then has the same 50 ps time constant at every resistivity, so C does not depend on
rho_sub.

The resistivity is the kit's substrate resistivity, 37.5, 50 and 62.5 ohm cm (minimum,
target and maximum), from the SG13G2 process specification, section 2.13.

## Resulting resistances

Driving-point and transfer resistances with TAP as the only ground and every other port
open, from the committed network (tools/substrate.py, read back by `read_subcircuit`):

| rho_sub (ohm cm) | R_SS | R_FF | SENSE to FB | VICT to FB | VICT to SENSE | AGG to SENSE |
|---|---|---|---|---|---|---|
| 37.5 | 6.10 k | 10.0 k | 4.98 k | 8.18 k | 4.96 k | 4.65 k |
| 50 | 8.13 k | 13.3 k | 6.64 k | 10.9 k | 6.61 k | 6.21 k |
| 62.5 | 10.2 k | 16.7 k | 8.30 k | 13.6 k | 8.27 k | 7.76 k |

INJ's own resistance is 8.86, 11.8 and 14.8 kohm, and its transfer resistance to SENSE
4.51, 6.01 and 7.51 kohm.

With the bench loads in place (AGG and VICT at 50 ohm, FB held by the ring driver), the
sense stage sees about 3.2 kohm at 50 ohm cm.

## Null test

tests/test_substrate.py holds the sense ring at gm1 = 0.84 mS and drives the feedback
ring to -A V(SENSE) through 670 ohm, the typical operating point of the isolation bench.
The ring drive A that nulls VICT under AGG drive and the one that nulls MON under INJ
drive differ by -0.135 %, -0.129 % and -0.125 % at 37.5, 50 and 62.5 ohm cm, against a
quarter LSB of 0.53 %. The same test with the ring-referred transconductor (a current
-Gm V(SENSE) into FB, terminated by 670 ohm) gives the same figures, so the agreement
does not rest on how the core drives FB.

## P-well

The kit documents no p-well sheet resistance, and the network leaves the p-well out. The
integration rule is a p-well block over the guard area, from the centre to 12 um beyond
the sense ring (substrate/geometry.toml, `[pwell]`). The injector taps stay in p-well, as
the aggressor's taps do. The solver takes a p-well sheet outside the blocked areas
(`pwell.sheet_ohm_sq`). Runs with 1 kohm per square and a coarser mesh (1 um cells at the
edges), with R_SS taken with TAP as ground and FB open, and the nulls from the follower
model of the null test (the transconductor model gives the same to 0.01 %):

| P-well | R_SS (other ports open) | R_SS (AGG, VICT at 50 ohm) | MON's null against VICT's |
|---|---|---|---|
| none (bench network) | 8.01 k | 3.76 k | -0.12 % |
| outside the guard block (integration rule) | 2.61 k | 2.29 k | +0.31 % |
| outside the guard block and 10 um blocks around the injector taps | 2.64 k | 2.29 k | +11.2 % |
| everywhere outside a moat from 2 um inside FB to 12 um beyond SENSE, victim island in p-well | 1.74 k | 1.29 k | +31.2 % |

A p-well sheet carries the aggressor's current round the guard block. When the injector
taps are blocked from it, the injector's current does not take that path and the two nulls
part by 11 %. With the taps in p-well, the nulls stay within a quarter LSB (0.53 %) of
each other with or without the sheet. The sheet still lowers R_SS from 3.8 to 2.3 kohm
with the bench loads, which the guard core's sizing does not yet cover, so the sheet stays
listed in signoff/pending. A victim island in p-well ties MON and VICT to FB and is not usable.
