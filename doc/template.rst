Row template
============

Our row is 5.04 um tall, taller than the kit's 3.78 um, so that both guard bars run unbroken under the
rails, the wells sit well apart, and stacked pairs can be drawn at a chosen gate distance. The site is
``RhCoreSite``, 0.48 x 5.04 um, CLASS CORE with SYMMETRY Y, and every cell is a whole number of sites
wide. The numbers below are in um with y = 0 at the VSS rail. Each value is set in
``rhcells/template.py``, and the rule values it uses come from the table in ``rhcells/rules.py``, which
cites the kit's "SG13G2 Layout Rules" (Rev. 0.4) by section.

Rows and layers
---------------

.. list-table::
   :header-rows: 1
   :widths: 28 32 40

   * - item
     - value
     - reason
   * - rails
     - Metal1, y -0.24 to 0.24 (VSS) and 4.80 to 5.28 (VDD), full width
     - abutted rows share them; 0.48 wide rather than the kit's 0.44 to keep the edges on the y grid
   * - substrate guard bar
     - Activ y -0.15 to 0.15 in pSD y -0.18 to 0.18, Cont at x = 0.24 + 0.48k
     - a tie under every VSS rail (pSD.c1)
   * - well guard bar
     - Activ y 4.89 to 5.19 in NWell, no pSD, same Cont
     - a tie under every VDD rail
   * - NWell
     - y 2.31 to 5.43, x from -0.24 to width + 0.24
     - NW.c, NW.d and NW.e; wells of abutted cells merge
   * - pSD over the PMOS
     - y 2.31 to 4.86, x from -0.08 to width + 0.08
     - pSD.i over the gates, pSD.d1 to the well bar; the overhang keeps pSD.c at a row end
   * - NMOS region
     - Activ within y 0.48 to 1.98, drawn bottom-aligned at 0.69
     - pSD.j, 0.30 from the substrate bar's pSD; the contacts take the lowest Metal1 rows
   * - PMOS region
     - Activ within y 2.64 to 4.56, drawn top-aligned at 4.35
     - NW.c, pSD.i and pSD.d1; the contacts take the highest Metal1 rows
   * - poly band
     - GatPoly straps in y 2.16 to 2.46, gate Cont centred at y = 2.31
     - Cnt.e to both diffusion rows
   * - Metal1 tracks
     - horizontal at y = 0.42k, k = 2 to 10
     - clear of the rails by more than M1.b
   * - Metal2
     - vertical on the tracks at x = 0.24 + 0.48k, and horizontal between neighbouring tracks on the
       Metal1 rows; every edge at least 0.105 from the cell side
     - the block's Metal2 grid; half of M2.b keeps abutted cells apart
   * - outline
     - prBoundary 0 to width by 0 to 5.04
     - equal to the LEF size

Devices sit with their diffusion contacts centred on Metal1 tracks. Each NMOS starts 0.15 um below
the lowest track, so a 0.74 um NMOS runs from y = 0.69 to 1.43 with contacts at 0.84 and 1.26. Each
PMOS ends 0.15 um above the highest track, so a 1.12 um PMOS runs from 3.23 to 4.35 with contacts at
3.78 and 4.20. A supply strip then reaches its rail without crossing a free row, and the rows between
the diffusions (1.68 to 3.36 for the inverter sizes) stay free for the nets that cross the cell.

A device of 0.72 um or more gets two contacts. A narrower one (the flip-flop's 0.42 um feedback
devices, say) gets one, and the Metal1 over a single contact is below the M1.d area. Its strip
therefore needs a run of four columns along its row, a wire to the next row or, for a supply strip,
its rail, and the router chooses among them.

The gate poly of every device runs from its diffusion to the poly band in the gap between the wells,
where the gate contacts sit at y = 2.31, more than Cnt.e's 0.14 um from both diffusion regions. The gap rows
2.10 and 2.52 carry the Metal1 bar over a gate contact.

Grids
-----

Diffusion contacts and vertical Metal1 sit on a 0.08 um grid in x, and gate centres sit half a step off
it, at x = 0.04 + 0.08k. A gate is then 0.28 from the contacts on either side, which gives the contacted
gate pitch of 0.56 (the rules allow 0.51) and the uncontacted pitch of 0.32 (0.31). The Metal2 track
offset of 0.24 is three steps, so every track is also a Metal1 column. Track centres, device rows and
region limits in y are on a 0.03 um grid, and shape edges on the kit's 0.005 um grid.
Via1 is drawn only at track and row crossings, and a pin is reached at a Via1 point
(0.24 + 0.48i, 0.42j). Metal2 runs along the tracks and, between two neighbouring tracks, along the
rows. Every Metal2 node is drawn with its end caps along the track, so a Via1 on the first track keeps
its M2.c1 caps there too, and the Metal2 edge stays 0.14 um from the cell side.

A diffusion end or a vertical Metal1 wire stays clear of the cell side, so two cells abut at any
offset: diffusion contacts start at x = 0.32 (Act.b between abutted cells) and Metal1 columns at
x = 0.24 (M1.b). The Metal1 pad of a Via1 on the first track reaches x = 0.095, still half of M1.b from
the side.

Taps
----

Every row cell carries both guard bars, so every cell is tied and LU.a and LU.b (20 um) hold anywhere in
a block, and no tap cell is needed for latch-up. The later rh_tap_1 adds full-height tie columns in both
wells and doubles as the row end cap.

Fill
----

A gap of two sites between cells would leave 0.48 um between their wells against the 0.62 that NW.b
asks, so every gap is filled. rh_fill_1, _2, _4 and _8 carry the rails, both guard bars with their
contacts, the NWell and both pSD bands, and nothing else. On its own, rh_fill_1 holds only
0.173 um2 of substrate-bar pSD against the 0.25 of pSD.k. This is not a fault, because the bars merge
with those of the cells on either side in any row.
