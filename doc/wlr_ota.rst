wlr_ota: wide-linear-range OTA
==============================

The OTA is the amplifier of Figure 2 of the cochlea paper ("An Analog VLSI Cochlea with New Transconductance
Amplifiers and Nonlinear Gain Control", section 2). MT sets the bias current I_B from VT. Each arm is a source
degeneration diode (MS), a pfet whose n-well is the input (MW) and a gate degeneration diode (MG). MG is also the
input of the output mirror, so MN1 sinks the arm 1 copy from OUT while MN2, MP1 and MP2 source the arm 2 copy into it.
Raising INP lowers the arm 1 current, so OUT follows INP and the transfer is I_out = I_B tanh((V_INP - V_INN)/V_L).

The bump pair (MB1, MB2) takes current from the arms near balance and widens the transfer. Its top is fed by a
third degeneration diode MS3, matched to MS1 and MS2, so that the B sources sit where the W sources sit. Without MS3
the pair would hang directly from vc, one MS drop above the W sources, and take nearly all of I_B (see the bump
candidates below).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - 1.5 V supply and ground; VSS is also every p+ ring
   * - INP, INN
     - well inputs (the n-wells of MW1 and MB1, and of MW2 and MB2)
   * - OUT
     - current output
   * - VT
     - gate of MT, sets I_B
   * - G1, G2
     - gate degeneration nodes, for the fuse devices of the section
   * - PM
     - gate of the pfet output mirror, for the section's fuse current

Devices
-------

Sizes are in params/wlr_ota.toml, which writes both the layout and the subcircuit. W is per finger.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - D / G / S / B
     - W/L (um) x fingers
   * - MT
     - pfet_01v8_lvt
     - vc / VT / VDD / VDD
     - 0.42/4 x 1
   * - MS1, MS2, MS3
     - pfet_01v8_lvt
     - a1, a2, a3 diodes from vc, body vc
     - 0.42/16 x 1
   * - MW1, MW2
     - pfet_01v8_lvt
     - G1 / G1 / a1 / INP, G2 / G2 / a2 / INN
     - 1/1 x 1
   * - MB1
     - pfet_01v8_lvt
     - m / G1 / a3 / INP
     - 1/1 x 2
   * - MB2
     - pfet_01v8_lvt
     - VSS / G2 / m / INN
     - 1/1 x 2
   * - MG1, MG2
     - nfet_01v8_lvt
     - G1, G2 diodes to VSS
     - 2/2 x 2
   * - MN1, MN2
     - nfet_01v8_lvt
     - OUT / G1 / VSS, PM / G2 / VSS
     - 2/2 x 2
   * - MP1, MP2
     - pfet_01v8_lvt
     - PM diode from VDD, OUT / PM / VDD
     - 0.42/16 x 1

MT is long and narrow so that it leaks little at ff and 85 C at the low end of the tuning range. MP1, MP2 and the MS
diodes are 0.42/16 for the same reason: a 0.42/16 pfet_01v8_lvt leaks about 0.04 nA at ff, 85 C with no gate drive,
well below the arm currents (schematic study of the OTA sizes, ff, 85 C).

Layout
------

The cell is built by our own device code in three rows inside one p+ ring to VSS. The top row holds the VDD n-well
(MT, then MP1 and MP2 side by side with end dummies) and the vc n-well (MS1 and MS2 on one diffusion with a shared
source, and MS3). The middle row holds MW1, MB1, MB2 and MW2, each in its own n-well with its own n-tap (the input
pin) and its own closed p+ ring. The bottom row holds the two nfet stripes, MG1 with MN1 and MG2 with MN2, each in
A B B A order with end dummies. Every group has a tap strip along its diffusion, which keeps every diffusion within
15 um of a tap.

Nets are routed in horizontal met2 tracks in the channels between the rows, reached by met1 stubs, and a net that
appears in more than one channel is carried by a met1 feed on the right of the cell. The cell is about 125 um by
31 um, most of it routing. A tighter floorplan is left to the area work of the section.

The end dummies of the 16 um devices are 2 um long, because they only have to give the end fingers the same
diffusion edge as the inner ones. Every dummy has both diffusions on one net and its gate on a net that keeps it off.
