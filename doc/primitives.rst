Layout primitives, the rings-and-wells check and the layout faults
==================================================================

The blocks are built from five primitives drawn by our own device code: the well pair, the degeneration pair, the
common-centroid mirror, the MIM array and the guard ring. Each one takes sizes and finger counts, and
``python -m poisefilter.build`` writes its GDS, SPICE subcircuit and pin list from one description, so a size is never
written twice. The sign-off command runs the kit's DRC, Magic's extraction and netgen LVS on every cell that
signoff/poisefilter.toml lists, and each primitive is listed at three parameter sets.

Parameter sets
--------------

The sets live in params/primitives.toml as tables [PRIMITIVE.LETTER], and each one is drawn as the cell
PRIMITIVE_LETTER. They span the sizes that the blocks used before the sizing study, and add the cases that the blocks
do not have yet (a 1:n mirror, an n+ ring to VDD, two capacitors in one array). The blocks' sizes after the study
(sizing note) lie inside the same ranges of width, length, fingers and stack. W is per finger and L per gate, and a stack is that many gates
in series in each finger. The device counts include the dummies, and the areas are the area figures of ``signoff
run signoff/poisefilter.toml`` at commit 5901f58, the first with all 21 cells.

==================== ========================================================== ========= ============
Cell                 Set                                                        Devices   Area (um2)
==================== ========================================================== ========= ============
well_pair_a          MB1 and MB2, 1.0/1.0, one finger                           6         215.49
well_pair_b          MW1 and MW2, 6.0/3.0, 2.0 um dummies                       6         442.26
well_pair_c          2.0/1.0, three fingers of two gates                        16        383.43
degeneration_pair_a  MS1 and MS2, 13.2/9.9, three fingers, 2.0 um dummies       8         1,510.03
degeneration_pair_b  0.42/0.5, two fingers                                      6         94.07
degeneration_pair_c  2.0/1.0, four fingers of two gates                         18        289.12
mirror_nfet_a        MG with MN, 10.5/3.95, three fingers, 1.0 um dummies, 1:1  8         597.50
mirror_nfet_b        1.0/2.0, two fingers, 1:2                                  8         194.92
mirror_nfet_c        0.42/1.0, two fingers of two gates, 1:4                    22        254.60
mirror_pfet_a        MP1 with MP2, 1.41/13.4, one finger of four gates, 1:1     10        1,011.35
mirror_pfet_b        1.0/2.0, two fingers, 1:3                                  10        233.72
mirror_pfet_c        2.0/0.5, four fingers, 1:2                                 14        156.61
guard_ring_vss_a     p+ ring to VSS, 3 x 3 um box, nfet 0.42/0.35               1         14.67
guard_ring_vss_b     p+ ring to VSS, 10 x 10 um box, nfet 1.0/1.0               1         117.29
guard_ring_vss_c     p+ ring to VSS, 30 x 16 um box, nfet 10.5/3.95             1         518.87
guard_ring_vdd_a     n+ ring in n-well to VDD, 3 x 3 um box, pfet 0.42/0.35     1         15.52
guard_ring_vdd_b     n+ ring in n-well to VDD, 10 x 10 um box, pfet 1.0/1.0     1         119.68
guard_ring_vdd_c     n+ ring in n-well to VDD, 16 x 30 um box, pfet 6.0/13.4    1         524.12
mim_array_a          C1 of the fuse section, one unit of 4.8 um                 9         576.71
mim_array_b          CL of the follower-integrator, 4 x 4 units of 5.4 um       36        2,147.92
mim_array_c          two capacitors of 4 units of 3.0 um, common centroid       24        749.38
==================== ========================================================== ========= ============

A 1:n mirror puts MIN's fingers and n times as many of MOUT's on one diffusion. The fingers alternate direction, so
each inner drain column belongs to two neighbouring fingers, which must be of one device. The order is therefore a
palindrome of an end finger and same-device pairs, for example A B B B B A for two MIN fingers at 1:2, and the
generator compares the two centroids before it draws. A ratio above 1 needs an even MIN finger count, and 1:1 keeps
the A B B A order that the OTA uses. The n+ ring to VDD lies in an n-well that also covers its box, so the ring is the
body contact of the pfet inside. That cell has no substrate contact of its own, so the substrate node of its extracted
netlist (VSUBS) floats, and Magic marks its capacitances FLOATING. LVS and extraction pass.

The rings-and-wells check
-------------------------

Every well-input pfet (MW1, MW2, MB1 and MB2 of each OTA) sits in its own n-well, which is the input pin, inside its
own closed p+ ring to VSS, and the whole block sits in one more ring. The well must be separate because it is the
input. The ring collects the holes of the parasitic vertical pnp when a source-to-well junction is forward biased,
which happens at power-up. LVS sees a merged well only when it joins two different input nets, and it never sees a
missing ring, so the check is our own.

``python -m poisefilter.rings GDS SCHEMATIC DEVICE ...`` reads the GDS with KLayout's netlist extraction, taking the
nets from the labels on metal. The schematic subcircuit names the input devices and gives each one its well net and
finger size. The check then asks four things:

* Each n-well that holds an input device holds exactly one device. Fingers and series gates that share a gate net
  and a diffusion net are one device. A pfet with both diffusions on one of the device's diffusion nets is its dummy
  and is left out, and one on a net of its own is a second device.
* No n-well is on a net that joins two input nets, and every input net has as many separate n-wells as the schematic
  has input devices on it.
* The smallest closed p+ tap ring around each input well holds no gate outside that well, so the device has a ring
  of its own. A ring is a hole in the merged p+ tap (tap under psdm), so a gap of one database unit opens it.
* One closed p+ ring holds every gate and every n-well of the cell.

Each failure is printed with the cell, the device (by its schematic name where the well net and size tell it apart,
else all the candidates) and the device's gate centre in um, and the command exits with 1. A missing or unreadable GDS
or schematic, a device that is not in the schematic, a second top cell or a pfet outside any n-well exits with 2.
Note that the spacing of two wells is the DRC deck's to judge. Two wells one database unit apart count as two here.

``make rings`` runs the check on the built well pairs, wlr_ota, follower_integrator and fuse_section, and ``make
test`` runs it before the sign-off. tests/test_rings.py holds it to layouts written by tests/cases/rings/layouts.py
(a good pair, a ring with a slit of one database unit, touching wells and wells one unit apart, a well holding a
second device, a shorted pfet on a net of its own, a ring deleted, no block ring, stacked fingers) and to missing and garbled files. It also compares the
sizes of the pfets that the check extracts in the OTA's input wells with the generator's device list.
One case there is a listed miss: a separate shorted pfet on the input device's source net is taken for its dummy,
because the check tells a dummy by its nets alone.

Layout faults
-------------

Both faults are patches under tests/faults/ that ``signoff`` applies to a copy of the project, which then rebuilds
only the OTA and runs only the check that the fault targets.

===================== ========================================================= ======================================
Fault                 Patch                                                     Caught by
===================== ========================================================= ======================================
guard_ring_deleted    MW1 drawn without its own ring                            the rings-and-wells check (no ring of
                                                                                its own)
input_wells_merged    a 3 um n-well bar under MB1 and MB2 from MW1's well to    lvs:wlr_ota (INP and INN shorted), and
                      MW2's                                                     the rings-and-wells check
===================== ========================================================= ======================================

The same merge patch is a second entry, input_wells_merged_rings, caught by the rings-and-wells check. A first form of
the patch drew the bar 1 um tall, and ``signoff run signoff/poisefilter.toml --only faults`` reported that lvs:wlr_ota
still passed on it. The cifinput rules of the kit's Magic tech file draw p-well under every tap and diffusion outside
n-well, grow it by 0.13 um and close gaps under 0.84 um. We read that as the reason: where a 1 um bar crosses the p+
rings of MW1 and MW2, the p-well grown from the ring on both sides of the bar closes over it and cuts it, and the two
wells stay apart in the extracted netlist. We did not trace it further in Magic. The rings-and-wells check reads the
drawn n-well and catches the 1 um form too. The drawn blocks have no n-well across a p+ tap.
