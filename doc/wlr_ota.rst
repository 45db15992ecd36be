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
diodes are 0.42/16 for the same reason: a 0.42/16 pfet_01v8_lvt leaks about 0.04 nA at ff, 85 C with no gate drive
(the figure of the plan's tuning budget), well below the arm currents.

DC transfer
-----------

The dc bench drives VT from a diode-connected pfet with MT's W/L fed by I_ref = 3 nA, holds INN and OUT at 0.65 V and
sweeps INP from -0.25 V to 1.5 V in 10 mV steps. Its post script keeps the stretch of the sweep around balance where
no well junction (a1, a3 against INP, a2 and m against INN) is forward biased by more than 0.25 V, and fits
I_out = I_B tanh((V_d - V_os)/V_L) with I_B held at I_ref. It prints no figure when I_out does not change sign, swings
less than half of I_B, or leaves the tanh by more than 5% of I_B rms.

The figures below come from ``signoff sim signoff/poisefilter.toml dc`` on the extracted netlist. The linear_range
row asks for V_L of at least 0.4 V and is met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - vl_v (V)
     - vl_small_v (V)
     - vos_mv (mV)
   * - tt
     - 1.280
     - 1.325
     - -59.8
   * - tt_cold
     - 1.160
     - 1.187
     - -46.5
   * - tt_hot
     - 1.497
     - 1.540
     - -93.4
   * - ss
     - 1.316
     - 1.334
     - -42.7
   * - ss_cold
     - 1.259
     - 1.229
     - -32.9
   * - ss_hot
     - 1.453
     - 1.492
     - -59.1
   * - ff
     - 1.293
     - 1.358
     - -83.9
   * - ff_cold
     - 1.132
     - 1.186
     - -62.8
   * - ff_hot
     - 1.800
     - 1.858
     - -199.7

The fit holds I_B at I_ref, which is only as good as the bias mirror. The comparison test runs the same bench on the
schematic at tt, 27 C, probes MT's own current and finds V_L of 1.28 V with I_B = I_ref, 1.35 V with I_B = I_MT
(3.13 nA) and 1.38 V from I_MT/g_m at balance. At ff_hot the fit leaves 3.5% of I_B rms and its V_os lies 63 mV
from the actual zero crossing, so both figures are rough there.

Two things are not on target yet. V_L is 1.28 V at tt, 27 C against the plan's aim of 0.75 V to 0.9 V (the row itself
asks only for 0.4 V), and the systematic offset reaches -200 mV at ff_hot because the mirror drains sit at different
voltages. Both belong to the OTA operating-point study.

Bump candidates
---------------

The bump candidate deck among the bench studies (``ngspice -b benches/studies/bump_share.sp``, tt, 27 C, I_ref 3 nA,
one .op at balance) gives the share of I_B taken by the bump branch for the three connections. Each device is one
device of the full width there.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Bump share
     - vc (V)
   * - 1, pair from vc to VSS
     - 0.992
     - 0.411
   * - 2, pair across a1 and a2
     - 0.000
     - 0.906
   * - 3, MS3 diode from vc, pair to VSS
     - 0.279
     - 0.869

Eq. (4) wants a third of I_B in the bump branch at w = 2. Candidate 1 starves the arms and candidate 2 takes nothing,
so candidate 3 is drawn. Its share falls short of a third because MS3 also degenerates the bump branch.

Layout
------

The cell is built by our own device code in three rows inside one p+ ring to VSS. The top row holds the VDD n-well
(MT, then MP1 and MP2 side by side with end dummies) and the vc n-well (MS1 and MS2 on one diffusion with a shared
source, and MS3). The middle row holds MW1, MB1, MB2 and MW2, each in its own n-well with its own n-tap (the input
pin) and its own closed p+ ring. The bottom row holds the two nfet stripes, MG1 with MN1 and MG2 with MN2, each in
A B B A order with end dummies. Every group has a tap strip along its diffusion, which keeps every diffusion within
15 um of a tap.

Nets are routed in horizontal met2 tracks in the channels between the rows, reached by met1 stubs, and a net that
appears in more than one channel is carried by a met1 feed on the right of the cell. The cell takes 3,934 um2 (the
area figure of the sign-off run), about 125 um by 31 um, most of it routing. A tighter floorplan is left to the area work of the section.

The end dummies of the 16 um devices are 2 um long, because they only have to give the end fingers the same
diffusion edge as the inner ones. Every dummy has both diffusions on one net and its gate on a net that keeps it off.
