Design notes
============

These notes keep each design failure met while the channel was built, with its cause and the fix.
Every figure here comes from ``signoff sim signoff/sugrel.toml BENCH --corner CORNER --samples 0``
unless a note says otherwise. The early notes ran every cell as its schematic with estimated wire
loads. Once a block was drawn, its benches simulated its extracted layout, and each note says which
blocks were extracted when that matters.

Buffer and bias
---------------

PMOS threshold above the plan's estimate
   The plan placed VG near 0.5 V. The first device bench gave a PMOS V_T of about 1.05 V at tt and
   1.10 to 1.16 V at ss, 0 C, so with ina at VDD - 0.15 V the follower gates sit near 0.15 V at
   ss_cold. A diode-connected replica left its own sink no headroom there. The replica M1R now drives
   VG through an NMOS source follower (MFR) with a poly pull-down (RG), and M1A, M1B and M1R are wide
   and short (W=96, L=1.5) so their V_SG stays as small as it can.

Inner loops rang
   The first cut of the replica loop and of the subtractor's level-shift loop oscillated in the
   start-up transient, because each has a high-impedance node driving a large gate load. A series RC
   zero on each node (RZR with CZR, RZP with CZP) fixed it. ``fvf_loop.pm_deg`` reads 69.7, 66.6
   and 71.2 degrees at tt, ss_cold and ff_hot, and ``startup.settle_us`` 10.6 us at each.

Hold offset from unit sinks
   The follower sinks were first five W=1, L=2 units each. Their V_T spread took the hold offset
   between ina and inb past its 1 mV (1 sigma) budget. One long device per side (W=12, L=8) brings the
   20-seed hold offset to 0.76 mV rms at tt.

B path drain levels
   As the review predicted (R5), unequal drains in the B path gave a systematic offset of several
   hundred nA. Cascodes at vcn = VDD - 0.3 V hold M2A, M3A, M2B and M3B at one drain level, and the
   PMOS subtractor's output is held at its diode's level by the level-shift follower. The untrimmed
   offset ``trim_dc.offset_na`` is now 4.7 nA at tt and 33.8 nA at ff_hot.

Summing node and subtractor drain at two levels (R12)
   The summing node is held at vsum, a resistor level from the bias block, while the subtractor's drain
   pa sat at pg plus the V_GS of the level shift MFP. pa - out was -48, +5 and +79 mV at ss_cold, tt
   and ff_hot, and the two halves of the subtractor differed by the output conductance of MP2 times that.
   A new command bench, ``zero_drift``, trims at 27 C and 1.5 V on the corner's process and holds that code
   at 0 C and 1.4 V and at 70 C and 1.6 V. On the first cut at tt it read -23.3 nA cold and +50.0 nA hot,
   of which the buffer's own output moved by -31.6 and +56.4 nA. A servo now holds pa at out: an NMOS pair
   (MEA on pa, MEB on out, 60 nA a side) drives node x, and a second level shift MFX from x shares pg
   with MFP through the source resistors RFP and RFX. MFP still closes the fast loop that sets pg, and
   the servo trims its share slowly, with CX as its dominant pole. pa - out is now within -2.3 to -0.5 mV
   at the three corners and at ss, 70 C, 1.6 V and ff, 0 C, 1.4 V (operating points of the trim circuit).
   ``zero_drift.drift_na`` reads -8.4, 11.8 and 11.9 nA at tt, ss_cold and ff_hot, and the buffer's own
   output now moves by less than 0.6 nA at any of them. The rest is the trim DAC's (+7.5 to +9.4 nA cold,
   -4.4 to -5.8 nA hot, ``zero_drift`` with its ``*_dac_shift_na`` figures) plus the trim residual at
   27 C (up to 0.29 LSB at ss_cold), so ss_cold and ff_hot meet the 12 nA bound with little to spare.
   The least saturation margin in the buffer at ss_cold is 0.20 V (M3A and M3B), and the servo's
   devices keep 0.24 V or more (operating point of the trim circuit at code 64, schematic with the
   drawn finger counts).

PMOS cascode over the subtractor does not fit
   One PMOS cascode gate over MP1 and MP2 was considered first. At ss_cold there is 0.389 V between vdd
   and out, and MP1's V_dsat is 0.081 V, so two stacked devices with 0.15 V of margin each need 0.46 V.
   The servo above replaced it.

Servo as a second gain stage oscillated
   The first servo drove MFP's gate from x, with pa only at the pair's input and a Miller capacitor from x
   to pa. The start-up transient at tt never settled: pa swung between 0.45 and 1.39 V for the whole
   150 us, ina moved by 0.3 mV with it, and ``startup.settle_us`` read 149.7 us against 100. pa and x were
   both high-impedance nodes in one loop, and the follower pole at pg sat inside the Miller loop. With
   MFP kept on pa, the fast loop is the one that was already stable, and the servo only shares pg with
   it. ``fvf_loop.pm_shift_deg`` now reads 69.6, 67.3 and 69.6 degrees at tt, ss_cold and ff_hot, and 56
   degrees at ss, 70 C, 1.6 V and at ff, 0 C, 1.4 V, where one of the two shifts carries most of pg's
   current. A 10 mV step of the summing node settles without ringing at all three of those points.

Servo range and offset
   With MFP and MFX alike (W=20) and 275 kOhm in each source, x ran into the supply at ff_hot (1.58 V)
   and pa stayed 53 mV above out. MFP is now W=3 with 150 um of poly (RFP), MFX W=20 with 50 um (RFX),
   and x sits at 0.81 to 1.34 V over the five operating points. A tail drawn as one W=2 device carried
   21% more than two W=1 load currents, because of the narrow-width effect, and left a 12 mV offset
   between pa and out. The tail is now two units of the load's sink (MET[1:0]). Those units were first
   W=0.42, L=20, and ngspice stopped at ss on a negative pclm of that bin, so they are W=0.5.

Gain under mismatch
   The buffer's gain rests on M3A copying M2A. A 20-seed run at tt (own row ``buffer_gain_mismatch``,
   ``signoff sim signoff/sugrel.toml buffer_dc --corner tt``, extracted buffer) read 0.99473 to 1.0034,
   within the 0.98 to 1.02 of the gain row.

Drift from mismatch
   Over 40 seeds at tt the drift reads -55.3 to +56.5 nA (sigma 25.3 nA, ``zero_drift`` with
   ``--samples 40``), so the stretch row is not met. The buffer's part has a sigma of 17.5 nA at 70 C. It
   is the mirrors' random offset, about 140 nA (sigma of the untrimmed null, 9 codes), which scales with
   absolute temperature in weak inversion, so 12% of it remains between 27 and 70 C.
   With the cascoded DAC drawn in eights and the buffer's recovery path, the clean-clone CI run of
   commit bc997a6 read -48.5 to +80.7 nA over 40 seeds, 25 of them outside 12 nA. The
   nominal drift is now under 1 nA at every corner, so what is left is mismatch, and the row stays
   listed as unmet.

Hand-drawn schematic (R15)
   The buffer is now drawn by hand in xschem with wires (``doc/fvf_buffer_schematic.png``, made by
   ``make pictures``). netgen compared its netlist with the one that the earlier generator gave for the
   same circuit: 42 devices and 25 nets on each side, after the two tail units were merged, and "Circuits
   match uniquely". ``buffer_dc``, ``zero_drift`` and ``fvf_loop`` at tt gave the same figures as before
   the redraw, and the planted fault (M3A 5% wide) reads ``buffer_dc.gain`` = 1.0488 at tt.

Layout (R9)
   ``layout/fvf_buffer.tcl`` draws the buffer from the kit's device generators in three transistor rows
   above a row of MIM capacitors, which cover the poly resistors (``make layout``, picture in
   ``doc/fvf_buffer_layout.png``). The top row holds the servo's level shifts, the followers and the
   subtractor, the middle row the mirror quad, the cascodes and the servo pair, and the lower row the
   sinks, the servo tail's sinks and the recovery path. The matched arrays are placed as follows:

   * M1A, M1B and M1R in five wells in A B R B A order, two units of M1A or M1B in each outer well
     and M1R alone in the middle one. Each body is tied to its own source, so the wells stay apart,
     side by side.
   * the mirror quad as A2 A3 B2 B3 B3 B2 A3 A2, two fingers of 7.5 um a unit.
   * MP1 and MP2 interdigitated ABBA ABBA.
   * the sinks as MSA MSB MSR MSB MSA, and the tail's two units MET on either side of MSD.

   Every unit has one orientation, and each array has a dummy at each end with every terminal on its
   body net. Each group sits on a metal2 plate of its body net, which reaches from under the guard ring
   to the top of the diffusion and is joined to every body stripe along its length. The group meets its
   supply track only through the body stripes nearest its centre. The resistors are chains of
   straight 15 to 25 um segments. Every terminal reaches a metal2 track in the channel beside its
   row on metal1 (the capacitor plates on metal3), a net that comes from both rows of a channel has
   one track there, and the tracks run to their nets' metal3 lines in a spine on the left, where the
   ports and the probed nets are labelled. Six nets that stay in one channel (da, ea, db, eb, rz, pz)
   have no spine line. ``signoff run signoff/fvf_buffer.toml`` passes DRC in the kit's deck and in
   Magic's, LVS and the capacitance extraction (note "Layout redrawn" for the figures).

CX past the capacitor generator's limit
   CX was one 38 um MIM capacitor. The kit's generator stops at 30 um, so the first layout drew a smaller
   plate where the script expected a larger one, and LVS found CX open. CX is now two 27 um units in
   the schematic (CX[1:0], 2 x 1.48 pF) and in the layout.

Layout rebuilt over an old view
   The second ``make layout`` wrote an empty GDS, because Magic loaded the previous top cell from the
   build folder and could not find its generated subcells. The rule now empties ``build/layout`` first.
   A finger width whose half falls off the 5 nm grid (7.875 um) broke the drops from the stripes and
   opened nets, so the script now stops on such a width.

Hold level on the extracted buffer
   On the first extraction ``fvf_loop.hold_error_mv`` rose from 0.76 to 4.3 mV at tt. The schematic
   drew M1A as one 96 um device and M1R as one 24 um device, which take other model bins than the
   12 um fingers that the layout draws, and MSR (W=3.4) had been sized against that difference. The
   schematic now gives every device its drawn number of fingers (nf), so schematic and layout bin
   alike, and MSR is one 3 um finger, a quarter of MSA. The hold error is now 1.16, 0.35 and 2.32 mV at
   tt, ss_cold and ff_hot on the extracted buffer, and the schematic agrees within 0.01 mV at tt.

Figures on the extracted buffer
   With the layout key set in the channel configuration and the wire loads removed from the schematic,
   the extracted buffer as first drawn gave: ``buffer_dc.gain`` 0.99916, 0.99906 and 0.99919 and
   ``nl_pct`` at most 0.0004% FS; ``fvf_loop.pm_deg`` 67.4, 63.5 and 69.0 degrees (the B loop, whose
   wiring was longer, 2 degrees below the A loop); ``startup.settle_us`` 10.7 us; ``trim_dc.offset_na``
   -3.4, 11.7 and -17.1 nA; ``zero_drift.drift_na`` -8.4, 11.7 and 11.8 nA, at tt, ss_cold and ff_hot.
   Over 40 seeds at tt, ``trim_dc.use_pct`` reached 58.5% (sample 2 at 0 C), ``trim_dc.dac_step_max_lsb``
   1.10 LSB, and ``zero_drift.drift_na`` spanned -74.4 to +54.3 nA (sigma 28.3 nA), so the stretch row
   stayed unmet.

Servo latch in the channel's start-up
   The first channel transient at tt with the servo and the extracted buffer failed: vint sat at
   1.494 V from the start, every count read 0, and power read 102 uW against 129 uW. A 300 us run of
   the same deck showed the latch: sum at 0.009 V, pa at 0.001 V and x at 1.5 V. When pa and out both
   start low, the servo pair is off, its load pulls x to vdd, MFX lifts pg, MP1 and MP2 turn off, and
   nothing lifts pa again. MCL, a small NMOS from x to pa with its gate on x, now holds x within a
   threshold of pa. With x held low, RP pulls pg down, MP1 turns on and pa rises, and the servo then
   takes over. In normal operation x is at most 0.07 V above pa (ff_hot), far below MCL's threshold,
   and ``zero_drift`` changes by less than 0.01 nA. With MCL the same run leaves sum at vsum from
   50 us on, and while window zero opens (605 to 645 us) vint stays within 0.736 to 0.940 V, against
   vth = 0.863 V. The full channel transient has not been rerun since.

Recovery path
   An overload that rails the integrator takes the summing node low, and the servo takes pa down with
   it until M3B leaves saturation. The subtractor then sources less than M3A sinks, and at 1.3 V the
   difference outweighs the reference current (note "Low-supply stretch row out of range"). Three
   small devices now hold pa up. MRS, a PMOS with its gate on pa, passes the 60 nA of MRB (a copy of
   MSD from vbn) once pa is 0.8 to 0.95 V below vdd. Its drain, wake, then turns on MRD, which pulls
   x down, so MFX turns off and RP takes pg down until MP1 has lifted pa to MRS's trip level. There
   M3B is back in saturation, and CX keeps x low for some microseconds after wake falls, so the fast
   loop carries pa on to its working level.

   A DC sweep of MRS alone against 60 nA, with each corner's models, gives the trip level and the
   current that MRS leaks when pa sits at its working level:

   =======  =======  ==================  ================================
   corner   VDD (V)  pa at the trip (V)  MRS current at pa = VDD - 0.35 V
   =======  =======  ==================  ================================
   tt       1.3      0.42                1.4 pA
   tt       1.5      0.62                1.6 pA
   ss_cold  1.3      0.35                1.3 pA
   ss_cold  1.4      0.45                1.4 pA
   ff_hot   1.3      0.52                4.5 pA
   ff_hot   1.6      0.82                4.8 pA
   =======  =======  ==================  ================================

   In normal operation wake therefore sits at vss, MRD's gate is at its source, and the path carries
   leakage only. The three devices are switches that are off there, so the 0.15 V saturation margin
   does not apply to them.

   The first cut pulled pg down directly (MRD's drain on pg). Its operating point at tt and 1.3 V had
   pa at the same 0.42 V, but x rose to 1.10 V, one clamp threshold above pa, so MRD had to sink MFX's
   current and pg would have followed x back up as soon as wake fell. On x the pull-down meets only
   MLX's 60 nA, and the servo then recharges CX at about 20 mV/us.

   The schematic was compared with netgen against the previous netlist with the three devices added
   by hand: 44 instances on each side (42 once the tail units and the CX units merge), 26 nets, and
   "Circuits match uniquely". The layout places MRS at the end of the subtractor's row, in its n-well,
   and MRB and MRD in a ring of their own after the cascodes. ``signoff run signoff/fvf_buffer.toml``
   passes with them.

   The path moves none of the buffer's figures. The table gives them on the extracted buffer at tt,
   ss_cold and ff_hot. In the last column ``zero_drift``, ``fvf_loop`` and ``startup`` were rerun on
   the cell without the path, and the other figures are those recorded before (note "Figures on the
   extracted buffer" and the Results section of the project overview).

   ==================================  ==========================  ==========================
   figure                              with the path               without
   ==================================  ==========================  ==========================
   ``buffer_dc.gain``                  0.99916, 0.99906, 0.99919   0.99916, 0.99906, 0.99919
   ``trim_dc.offset_na``               -3.4, 11.7, -17.0           -3.4, 11.7, -17.1
   ``zero_drift.drift_na``             -8.41, 11.67, 11.84         -8.41, 11.67, 11.84
   ``zero_drift.hot_buffer_shift_na``  0.381, 0.319, 0.488         0.381, 0.318, 0.488
   ``fvf_loop.pm_deg``                 67.3, 63.4, 69.0            67.4, 63.5, 69.1
   ``startup.settle_us``               10.7, 42.0, 10.7            10.7, 41.7, 10.7
   ``buffer_alone.gain``               0.99914, 0.99903, 0.99919   0.99903 to 0.99922
   ==================================  ==========================  ==========================

   With MRB and MRD first placed at the end of the servo's row, that row set the cell's width
   (48,340 um2), and ``startup.settle_us`` read 46.9 us at ss_cold. In their own ring beside the
   cascodes the cell was 44,373 um2 (the layout as first drawn). The redrawn layout keeps them in a
   ring of their own at the end of the lower row.

Layout redrawn (R25, R26, R27)
   The first drawing placed M1R, M1A and M1B in three wells in a row, so their gate centroids sat
   22.8 um (M1A to M1R) and 29.8 um (M1A to M1B) apart, and a process gradient along the row became
   hold offset. The quad's sources shared one 0.3 um metal2 track over about 100 um to the spine, and
   the capacitors had a row of their own, 44,373 um2 in all. The script now draws the layout of note
   "Layout (R9)". The gate centroids below are area-weighted over poly and diffusion, read once from
   ``build/layout/fvf_buffer.gds`` with KLayout's Python module, before and after the redraw.

   ====================================  ===============  ========
   distance between gate centroids       first drawing    redrawn
   ====================================  ===============  ========
   M1A to M1B                            29.84 um         0
   M1A to M1R                            22.84 um         0
   M2A, M3A, M2B, M3B to each other      0                0
   MP1 to MP2, MSA to MSB to MSR         0                0
   MET (both units) to MSD               32.07 um         0
   ====================================  ===============  ========

   ``fvf_buffer.area_um2`` (``signoff run signoff/fvf_buffer.toml``) fell from 44,373 to 22,229 um2,
   and the MIM capacitors still take 4,642 um2 of it. The height fell from 167 to 104 um, 45 um of it
   from the capacitor row and its channel, which are gone, and the rest from channels where a net
   coming from both rows has one track. The width fell from 266 to 214 um, from a narrower spine and
   rows of more even length. The extracted wiring capacitance (``fvf_buffer.wiring_fF``) rose from
   1,891 to 2,134 fF, mostly on the supplies under the body plates.

   The resistors lie under the capacitors because the kit's rule capm.10 forbids a MIM capacitor to
   straddle nwell, diffusion, tap, poly, li or metal1, and neither the KLayout deck nor Magic checks
   it. Each resistor therefore lies wholly inside one capacitor and leaves it on a metal2 jumper. A
   one-off KLayout check of the GDS finds 46 poly, 92 li and 53 metal1 shapes inside capacitors and none
   straddling an edge. The resistors keep their segment lengths, so their extracted values are
   unchanged.

   Wire resistance was checked once outside CI, with a copy of ``signoff/fvf_buffer.toml`` under
   ``build/`` that sets ``parasitics = "rc"`` (Magic's ``extresist``), against the capacitance-only
   extraction of the same layout. Both columns are ``buffer_alone`` at tt on an extracted layout.

   ============================  ======================  ======================
   layout                        gain, C only and RC     offset (nA), C and RC
   ============================  ======================  ======================
   first drawing                 0.99914, 0.99751        -0.60, +11.42
   2 um strap under each ring    0.99914, 0.99904        -0.60, +2.81
   redrawn, body plates          0.99914, 0.99915        -0.60, -0.68
   ============================  ======================  ======================

   On the redrawn layout the RC extraction gives 0.99904 and -1.16 nA at ss_cold, and 0.99919 and
   -0.19 nA at ff_hot, against 0.99903, -0.94 nA and 0.99919, -0.23 nA with capacitance only.

Quad sources still apart with a strap (R26)
   The first redraw tied every group's body stripes to a 2 um metal2 strap under its ring, met by the
   body track only at the stripes nearest the centre. The RC extraction still read +2.8 nA of offset
   (+6.4 nA with a 1 um strap), and an operating point of the RC netlist put M3B's sources 18 uV below
   M2B's. The rise along a strap that gathers current grows quadratically toward its ends, and a
   common centroid cancels only the linear part of a gradient. The strap now widens into a metal2
   plate over the whole group, with a via column on every body stripe, and the RC figures come within
   0.1 nA and 0.0001 of the capacitance-only ones (table above). A metal3 plate stitched over the 2 um
   strap was tried first and moved no RC figure in the sixth digit, so ``extresist`` did not take it
   as a parallel path, and it was dropped. The first track
   below a plate also failed m2.3ab (0.28 um beside metal2 wider than 3 um) where a via pad widened
   it, so the tracks now start 0.4 um below the plate.

Follower margin lost to track coupling
   In the first redraw the servo's level shifts (MFR, MSC, MFP, MFX) sat at the far end of the top
   row, so the tracks of pa and r ran side by side for about 200 um above it (16.5 fF, against 8.0 fF
   before), and vg ran beside sp (23 fF). ``fvf_loop.pm_deg`` at ss_cold fell from 63.4 to 61.2
   degrees, in the B loop only. Grounded shields on either side of the ya and yb tracks made it worse
   (59.7 degrees). Taking single coupling capacitors out of that extracted netlist pointed at pa to r
   (63.9 degrees without it) and vg to sp (61.1 degrees). The level shifts now stand at the spine end
   of the row, where the r and sp tracks are short. ``fvf_loop.pm_deg`` reads 64.3, 69.0 and 71.1
   degrees at ss_cold, tt and ff_hot, and the two follower loops are within 1.2 degrees of each other.

Figures after the redraw
   Each bench ran alone at tt on the extracted buffer (``signoff sim signoff/sugrel.toml BENCH --corner
   tt``, with ``--samples 0`` for ``trim_dc`` and ``zero_drift``), once on the redrawn layout and once on
   a copy of the commit before the redraw. The last column is the Results table of the project
   overview, the worst of three corners in the clean-clone CI run.

   ==================================  =================  =================  ==================
   figure                              first drawing      redrawn            overview
   ==================================  =================  =================  ==================
   ``buffer_dc.gain``                  0.99916            0.99916            0.99906 (ss_cold)
   ``buffer_dc.nl_pct``                0.0001             0.0001             0.0001
   ``buffer_dc.gain``, 20 seeds        0.99317 to 1.0044  0.99414 to 1.0050  0.99317 (sample 5)
   ``fvf_loop.pm_deg``                 67.3               69.0               63.4 (ss_cold)
   ``fvf_loop.hold_error_mv``          1.157              1.157
   ``startup.settle_us``               44.1               43.5               47.9 (ss_cold)
   ``trim_dc.offset_na``               -0.127             -0.127             -0.34 (ss_cold)
   ``trim_dc.use_pct``                 14.3               14.3
   ``zero_drift.drift_na``             -0.446             -0.446             -0.74 (ff_hot)
   ==================================  =================  =================  ==================

   The DC figures do not move, because the sign-off extraction adds capacitance only. The 20-seed
   spread differs because the extracted netlist lists the devices in another order, so a seed draws
   other values for each device. The channel and model benches were not rerun.

Planted faults
   ``tests/faults/quad_gates_exchanged.patch`` exchanges the gates of the first M2A and M2B units in the
   layout script, and LVS fails on it in ``signoff run signoff/fvf_buffer.toml``. Since the channel
   benches simulate the extracted buffer, ``tests/faults/m3a_wider.patch`` widens M3A in the layout as
   well as in the schematic (fingers of 7.88 um against 7.5). Applied by hand to a copy of the
   redrawn layout, it gives ``buffer_dc.gain`` = 1.0503 at tt on the extracted netlist
   (``signoff sim signoff/sugrel.toml buffer_dc --corner tt``), so ``buffer_gain`` is missed, while LVS
   and DRC stay clean.

Slow start of the DAC reference
   With the real DAC on vbp, the 1 uA of MN2 alone slews the gates of all the DAC's PMOS devices
   (several hundred pF), and the summing-node current reached 0.5 LSB of its operating point only
   124 us after the ramp (``startup``, ss_cold, the DAC and bias block before this change). A start-up
   kick in the bias block now pulls vbp down with tens of uA (MK) until a copy of eight DAC units (MKR)
   carries more than a sink from ibias (MKS), about half of the copy's final current. Once started,
   the branch draws the 65 nA of MKS, and the inverter between them (MKIP, MKIN) none. The kick only
   needs vbp, because the cascoded DAC (see the DAC's drift below) takes the current of its cascode
   gate level from vbp too.

   With the cascoded DAC and the extracted buffer, ``startup`` prints ``settle_us`` = 10.7, 10.7 and
   43.6 us at tt, ss_cold and ff_hot, with every final level within 0.7 nA and 2 uV of its operating
   point (``signoff sim signoff/sugrel.toml startup --corner CORNER``). At tt and ss_cold the printed
   figure is the inputs' alone: the summing-node current starts within its 7.85 nA band, and the deck
   judges a level's settling only when it starts outside it. Read from the waveform of the same deck,
   the summing-node current leaves the band after the ramp and returns for good at 43.9, 47.9 and
   43.4 us at tt, ss_cold and ff_hot, inside the 100 us of the row. The bench now reads that figure itself (note
   "Settling missed for a level that started inside its band").

Reference switch and trim DAC
-----------------------------

Schematics drawn by hand
   The four cells were redrawn in xschem with wires, repeated units as vector instances (MU6[63:0] to
   MU1[1:0], MR[15:0], MC[3:0], MS[3:0] in the DAC, MT[3:0], MFA[2:0], MFB[2:0], MS[7:0] in the OTA,
   MN0[1:0], MN4[2:0], RD[2:0] in the bias block). Before any change of circuit, each new netlist was
   compared with netgen against the netlist that it replaced, with the kit's ``sky130A_setup.tcl``.

   ============  ======================================
   cell          netgen result
   ============  ======================================
   ref_switch    circuits match uniquely
   ota           circuits match uniquely
   bias          circuits match uniquely
   trim_dac      circuits match uniquely (190 devices)
   ============  ======================================

DAC current drifting against its diode (R12)
   The summing node sits 0.35 V below VDD, so the units first worked at a V_SD of 0.35 V while their
   diode and the sink's PMOS copy sat at their own V_SG, and the sink's NMOS diode at its V_GS. With the
   code held at 64 and the trim made at 27 C and 1.5 V, the DAC's current moved by +9.2 nA at 0 C and
   1.4 V and by -5.4 nA at 70 C and 1.6 V (the ``*_dac_shift_na`` figures of ``zero_drift``, tt; +7.5
   and -5.8 nA at ss_cold, +9.4 and -4.4 nA at ff_hot). That was most of what was left of ``zero_drift``
   after the buffer's servo.

   Every current-copying pair of the DAC now works at one drain level by construction, with
   low-voltage cascodes on both sides of each mirror and standard devices only:

   - Each unit group, the diode MR and the sink's copy MC pass through PMOS cascodes from one gate g,
     all at the units' current density (W=8, L=2 for each unit's W=40). MR takes its
     gate from its cascode's drain, so its drain sits at g + V_SG(MF), the level of every unit's drain,
     whatever out does. The steering switches sit below the cascodes, so their drop reaches neither
     side and no switch replica is needed.
   - The NMOS sink MS and its diode MND are cascoded from vcn in the same way, and MND takes its gate
     from its cascode's drain.
   - g is a PMOS diode MG (W=1, L=9) fed with 62.5 nA by MNGD and MNG from MPG, a sixteenth of the
     diode, gated by vbp. MG runs at about 140 times the cascodes' current density, so g tracks the
     PMOS devices over process and temperature and the units' V_SD rises with temperature as 4 kT/q does.
   - vcn is a long NMOS diode MNV (W=0.5, L=20) fed with 125 nA by MPV, an eighth of the diode.

   Figures from the schematic with ``signoff sim signoff/sugrel.toml BENCH --corner CORNER
   --samples 0`` (extracted buffer in ``zero_drift``, ``trim_dc`` and ``buffer_dc``):

   ==========================================  ========  ========  ========
   figure                                      tt        ss_cold   ff_hot
   ==========================================  ========  ========  ========
   ``zero_drift.cold_dac_shift_na``            +0.79     +0.77     +0.81
   ``zero_drift.hot_dac_shift_na``             -0.37     -0.37     -0.37
   ``zero_drift.drift_na``                     1.08      -1.20     2.66
   ``buffer_dc.residual_lsb``                  0.043     -0.045    0.157
   ``trim_dc.offset_na``                       0.68      -0.69     2.54
   ``dac_steps.step_max_lsb``                  1.0007    1.0008    1.0007
   ``dac_steps.lsb_na``                        15.87     15.55     16.20
   ``dac_steps.supply_ua``                     3.53      3.46      3.61
   ``buffer_dc.gain``                          0.99916   0.99906   0.99919
   ==========================================  ========  ========  ========

   The 40-seed ``trim_dc`` run at tt, 1.4 V, 0 and 70 C reads ``use_pct`` up to 66.0% (sample 38 at
   0 C) and ``dac_step_max_lsb`` up to 1.108 (sample 28 at 0 C). The DAC draws 0.27 uA more than before
   (3.26 uA at tt), for the two bias levels.

   At ss, 0 C, 1.4 V and code 127 (operating point of the DAC and bias block) the units work at 0.171 V
   of V_SD, the diode and the copy at 0.172 V and the MSB group's cascodes at 0.182 V, all in weak
   inversion against 4 kT/q + 50 mV = 0.144 V. MS and MND work at 0.23 V with a V_dsat of 0.068 V, and
   MNG keeps 0.19 V of margin. At ff, 70 C, 1.6 V vsum is only 0.33 V below VDD, and the MSB group's
   cascodes keep 0.132 V (4.5 kT/q) into out.

   A 50 nA step into vbp (5% of the reference) at codes 0 and 127 moves the DAC's output monotonically,
   without overshoot, to within 2% in 31 us, at tt and 27 C, ss and 0 C, ff and 70 C (transient of the
   DAC and bias block with gear integration, scratch deck). The only loops are the two diode
   connections through a cascode, and vbp's gate capacitance is their dominant pole.

   Start-up has one state. With the supply at full value and every node at zero, and again with vbp
   and g at VDD and nref and vcn at zero, the DAC and bias block reach their operating point within
   60 us at tt, ss and ff, each at 0 C and 1.4 V and at 70 C and 1.6 V (transients from those initial
   conditions, scratch decks), and operating points started from the same node sets land on the
   same state. MPG is gated by vbp alone, so g is pulled down whenever the bias block holds vbp low,
   even with every cascode off. ``startup`` then gives the figures under "Slow start of the DAC
   reference".

   The channel at tt (``signoff sim signoff/sugrel.toml channel --corner tt``, extracted buffer) counts
   129, 223 and 31 at zero, +1% and -1% (ideal 128, 223.05 and 31.03), with ``count_mismatch`` 0,
   ``bit_late_ns`` 11.7, ``recovery_clocks`` 14 and ``power_uw`` 132.0. The cascodes cost time: the
   first 0.4 ms of the zero window took 96 s on one thread, against 80 s with the former DAC, so each
   channel transient runs about a fifth longer.

   Before the units were drawn in eights (below), the drawing was netlisted by ``make netlists`` (245 devices: 127 units, 33 unit cascodes, 16 + 16
   in the diode, 4 + 4 in the copy, 4 + 4 in the sink, 6 in the two levels, 14 in the inverters and 14
   switches) and compared with netgen against the netlist that the design runs used, with the kit's
   ``sky130A_setup.tcl``: circuits match uniquely (110 devices and 61 nets after parallel devices are
   merged).

   Failures met on the way:

   - With g's current taken from nref (MNG gated by the sink's diode), a second state had no current.
     Started with g at VDD, every cascode stayed off, nref stayed at zero, and g still sat at 1.41 V
     after 60 us (tt, 0 C, 1.4 V). A diode-connected NMOS from g to vbp pulled g only to vbp plus its
     threshold (0.87 V), which still left the cascodes off. MPG now feeds g's level straight from vbp.
   - With MG at W=1, L=8 the units sat at 0.136 V of V_SD at ss, 0 C, 1.4 V, under the 0.144 V that
     weak inversion needs there. MG is now longer and carries more current.
   - MNV at W=0.5, L=8 with 62.5 nA left MND at 0.08 V of V_DS (tt, 27 C). It is now L=20 with 125 nA,
     and with NMOS cascodes at W=8 MS and MND still kept only 0.139 V of margin at ss, 0 C, 1.4 V, so the
     cascodes are now W=16.
   - MNG gated from vcn shares MNV's V_dsat of 0.14 V, and with g at 0.29 V at ss, 0 C, 1.4 V that left
     it short of 0.15 V of margin. It now has its own diode (MNGD) in moderate inversion.
   - Cascodes at L=1 left the units' V_SD 13 mV above the diode's (tt, 27 C), from drain-induced
     barrier lowering: the diode's cascode drains to vbp, the units' to out. At L=2 the gap is 3 mV or
     less, with a quarter of the gate area on g that L=4 would need.
   - In a scratch start-up deck at the default tolerances, the summing-node current alternated by
     about 15 nA between time points long after every node had settled (trapezoidal ringing of the
     capacitive currents), while the node voltages matched the operating point within 0.2 uV. The
     ``startup`` deck runs at reltol 1e-5 and ends within 0.7 nA of the operating point.

Start-up judged against the operating point
   ``startup`` now runs an operating point of the same circuit first, and judges ina, inb (0.1 mV)
   and the summing-node current (7.85 nA) against it. A level still outside its band at the end of
   the run settles at the end, 150 us, which fails the row. With the default tolerances the
   transient's summing-node current stayed 3 to 7 nA from the operating point, because it is the
   difference of two 1 uA halves. The bench runs at reltol 1e-5, where it lands within 0.6 nA.

DAC units drawn in eights
   Device evaluation takes about 70% of a channel transient (ngspice's ``rusage``), and the DAC held
   most of the devices. The first 100 clocks of the zero window at tt, on one thread with other runs
   keeping the machine at a load of 5 to 9, took 235 s of CPU with the former DAC (180 devices, one
   per unit), 136 s with no DAC in the deck and 171 s with the units merged into devices of eight, at
   the same 48,000 time points. Each binary group switches as a whole, so a device of eight units
   (W=320) carries the group's share of current, and its threshold spread, which scales as
   1/sqrt(W L), is that of the eight units' sum. The cascoded DAC is therefore drawn with MU6[7:0],
   MU5[3:0] and MU4[1:0] of W=320, MU3 of W=320, MU2 of 160, MU1 of 80 and MU0 of 40, the unit
   cascodes in proportion (W=8, L=2 for each unit's W=40), the diode and its cascodes as four devices
   of W=640 and 128, and the sink's copy as one of each. The NMOS sink keeps its four W=4 devices,
   because its width sets the null. The DAC is now 81 devices instead of 245. netgen merges the units
   but not the series stacks of the diode and its copy (16 and 4 stacks against 4 and 1), so the
   comparison with the former drawing fails on those two stacks alone.

   Figures from the schematic, extracted buffer where a bench holds it (``signoff sim
   signoff/sugrel.toml BENCH --corner tt,ss_cold,ff_hot --samples 0``):

   ==========================================  ========  ========  ========
   figure                                      tt        ss_cold   ff_hot
   ==========================================  ========  ========  ========
   ``zero_drift.cold_dac_shift_na``            +0.07     +0.07     +0.08
   ``zero_drift.hot_dac_shift_na``             -0.02     -0.02     -0.02
   ``zero_drift.drift_na``                     -0.45     -0.34     -0.74
   ``trim_dc.offset_na``                       -0.13     -0.34     0.21
   ``buffer_dc.residual_lsb``                  -0.008    -0.023    0.013
   ``dac_steps.step_max_lsb``                  1.022     1.021     1.024
   ``dac_steps.step_min_lsb``                  0.943     0.945     0.940
   ==========================================  ========  ========  ========

   The steps now spread by 6% of an LSB, against 0.1% before, because the groups' devices differ in
   width (the models' threshold and mobility terms in 1/W), still well inside the plan's 0.5 LSB. The
   40-seed ``trim_dc`` run at tt, 1.4 V, 0 and 70 C reads ``use_pct`` up to 67.0% (sample 38 at 0 C)
   and ``dac_step_max_lsb`` up to 1.080 (sample 2 at 0 C). At tt the channel counts 127, 224 and 31
   with ``fs_err_pct`` 0.50 and ``count_mismatch`` 0 (``signoff sim signoff/sugrel.toml channel
   --corner tt``, before the buffer's recovery path), and its three transients took 11.0 minutes at a
   load of about 8, against 15.3 minutes for the former DAC at a similar load.

Settling missed for a level that started inside its band
   ``startup`` measured a level's settling only when the level started outside its band. The
   summing-node current starts near zero, inside its 7.85 nA band, so at tt and ss_cold the bench
   printed the inputs' 10.7 us while the current left the band during the ramp and came back only at
   43.9 and 47.9 us (read from the deck's waveform with the cascoded DAC). The deck now writes the three
   errors from the operating point, and ``scripts/startup_settle.py`` (tests in
   ``tests/test_startup_settle.py``) takes each level's last sample outside its band, wherever it
   starts. With the DAC as drawn now it reads 43.8, 47.8 and 43.6 us at tt, ss_cold and ff_hot
   (``signoff sim signoff/sugrel.toml startup --corner tt,ss_cold,ff_hot``, extracted buffer).

Device length past the models
   The reference switch's cascode bias sink was drawn as one W=0.42, L=40 device. The kit's models
   that the sign-off uses end at L=20, and ngspice stopped with "could not find a valid modelname".
   Two W=0.42, L=20 devices in series then failed at ss, where that bin gives a negative pclm and
   ngspice stops in its parameter check. The sink is now two W=0.5, L=20 devices in series.

DAC bias level at ss_cold
   A W=4, L=2 diode for the DAC's 1 uA reference left vbp at 0.237 V at ss_cold, and the bias block's
   sink under it only 0.11 V of margin. The diode is now as long as the units (L=8), four devices
   of W=640 in the cascoded DAC, so the unit current follows the diode. vbp is 0.48 V at ss_cold
   (operating point of the bias block with the cascoded DAC).

Trim residual at tt above 0.25 LSB
   With the DAC's sink diode 3% wide, the untrimmed offset at tt was 4.7 nA (``trim_dc.offset_na``),
   and the trimmed residual at code 64 was 0.30 LSB (``buffer_dc.residual_lsb``), over the 0.25 LSB
   that the typical budget allows. The diode is now 2.75% wide (W=4.11 against 4), which moves the
   sink by about 5.6 nA, and the offset reads -0.9 nA at tt, or -0.06 LSB after trim. In the cascoded
   DAC the units carry their diode's current density exactly, and the sink's diode is 1.4% narrow
   (W=3.943), which leaves 0.68 nA at code 64 at tt, or 0.043 LSB after trim.
   With the units drawn in eights (below) the offset at code 64 moved to -16.4 nA at tt, about one
   LSB, and the front end nulled at code 65. The sink's diode is now W=3.998, which leaves -0.13 nA
   at code 64 at tt (``trim_dc.offset_na``), or -0.008 LSB after trim (``buffer_dc.residual_lsb``).
   The drawn DAC returns MND to W=4, which leaves -1.05 nA, or -0.068 LSB (note "DAC layout").

DAC layout
   ``layout/trim_dac.tcl`` draws the DAC from the kit's device generators in two rows, with channels
   and a spine as in the buffer (``make layout``, picture in ``doc/trim_dac_layout.png``). The unit
   array holds every PMOS device on vbp at L=8: the 127 units, the diode MR, the sink's copy MC and
   the bias copies MPG and MPV. It is one row of 29 columns, each with 320 um of gate width:

   - 24 columns are single fingers of eight units (W=320). From the centre outward each side holds
     MR, MU6, MC, MR, MU6, MU5, MR, MU6, MU5, MU4, MU6 and MR, so every group of whole columns is
     mirrored about the centre column.
   - The centre column stacks MU0 at the array's centre, the halves of MU1 (W=40) and of MU2 (W=80)
     above and below it, and a 16 um dummy at each end. The two columns beside it hold the halves of
     MU3 and of MPV (W=160 each), placed point-symmetric about the centre.
   - The end columns are dummies with gate, source and drain on vdd, except that MPG fills the lower
     half of the left one. Its current only sets the cascode level g, so its place does not matter.

   Every finger of the array has the same orientation, and every column spans the full height with the
   same ends, so the dummy columns at both ends close the ring and no dummy row is needed above or
   below. The drains of stacked fingers leave on metal3 lanes over the gates of the fingers below
   them. An n-tap stripe crosses the array after every third column, placed symmetrically.

   The unit cascodes (fingers of up to W=128, L=2, one finger per sixteen units) sit in mirrored pairs
   in their own n-well beside the array. The second row holds the steering switches and inverters, MG,
   the NMOS sink as DS MS MS MND MS MS DS, and the NMOS cascodes in the same order beside the bias
   devices. A cascode's mismatch moves its units' drain by millivolts, which their output conductance
   turns into a negligible current, so the cascodes carry no dummies.

   Gate centroids read once from the GDS with KLayout's Python (poly over diffusion of each finger,
   weighted by area): every binary group, MR, MC and MPV lie on MU0's centre to the 0.001 um that the
   reading resolves. MS and MND share one centroid, as do MSC and MNC, and MK6, MK5 and MF. The cell
   is 394.7 um by 420.8 um, 166,084 um2 (``signoff run signoff/trim_dac.toml``), of which the gates of
   the unit array take 70,080 um2.

   The schematic gives each device the finger that the layout draws, all with nf=1: MR[7:0] and MC[1:0]
   at W=320, MU3[1:0] at W=160, MU2[1:0] at W=80, MU1[1:0] at W=40, and MK6[3:0] and MK5[1:0] at
   W=128. The eight columns of MR share one drain node r under the four cascodes MF, and the four sink
   stacks share ns, as in the layout. MND is W=4 like MS, because W=3.998 is off the drawing grid. The
   estimated wire loads C1 to C12 are gone. The DAC is 92 devices in the schematic (81 before) and 98 in
   the extracted netlist, where the six more are the dummies.

   ``signoff run signoff/trim_dac.toml`` passes DRC (the kit's KLayout deck and Magic's full rules),
   LVS and the capacitance extraction. Its own row, ``dac_alone.step_max_lsb``, holds the extracted
   DAC alone from a 1 uA bench current into its diode, with out held 0.35 V below vdd:

   ==========================  ========  ========  ========
   figure (extracted)          tt        ss_cold   ff_hot
   ==========================  ========  ========  ========
   ``dac_alone.lsb_na``        15.649    15.645    15.654
   ``dac_alone.step_max_lsb``  1.0217    1.0208    1.0231
   ``dac_alone.step_min_lsb``  0.8687    0.8742    0.8601
   ``dac_alone.mid_code_na``   -0.48     -0.41     -0.54
   ``dac_alone.supply_ua``     3.507     3.503     3.520
   ==========================  ========  ========  ========

   In the channel's configuration the table compares the DAC's schematic before it was drawn (with its
   wire loads), the schematic as drawn and the extracted DAC, each with the extracted buffer, at tt
   (``signoff sim signoff/sugrel.toml BENCH --corner tt --samples 0``; the first two columns through a
   copy of that configuration without the DAC's layout key, the first with the former netlist):

   =====================================  ==============  ===============  ===========
   figure at tt                           before          schematic        extracted
   =====================================  ==============  ===============  ===========
   ``dac_steps.lsb_na``                   15.610          15.595           15.595
   ``dac_steps.step_max_lsb``             1.0223          1.0217           1.0217
   ``dac_steps.step_min_lsb``             0.9428          0.8687           0.8687
   ``dac_steps.zero_code_na``             +0.46           -0.47            -0.47
   ``dac_steps.supply_ua``                3.497           3.495            3.495
   ``trim_dc.offset_na``                  -0.13           -1.05            -1.05
   ``zero_drift.residual_lsb``            -0.008          -0.068           -0.068
   ``zero_drift.cold_dac_shift_na``       +0.074          +0.033           +0.033
   ``zero_drift.hot_dac_shift_na``        -0.016          -0.009           -0.009
   ``zero_drift.drift_na``                -0.45           -1.42            -1.42
   ``startup.settle_us``                  44.13           44.20            44.21
   =====================================  ==============  ===============  ===========

   The channel at tt and 1.5 V (``signoff sim signoff/sugrel.toml channel --corner tt -j 1``) chose
   code 64 both times and counted:

   =====================================  ==============  ===========
   figure at tt, 1.5 V                    before          extracted
   =====================================  ==============  ===========
   ``channel.residual_lsb``               -0.008          -0.068
   counts at zero, +1% and -1%            128, 224, 30    127, 223, 30
   ``channel.zero_err_pct``               0.00            -0.52
   ``channel.fs_err_pct``                 0.50            -0.03
   ``channel.power_uw``                   131.9           131.9
   ``channel.count_mismatch``             0               0
   window transients, wall time           13.0 min        12.5 min
   =====================================  ==============  ===========

   The zero count lost one count for the 1 nA that MND at W=4 leaves, still inside the 2.2% FS of the
   typical row. The three window transients ran side by side on one thread each, with the machine at a
   load of about 3 before and 6 to 7 after, so the extracted DAC (98 devices and its wiring) costs no
   more time than the schematic (81 devices and twelve wire loads) within what that load allows to
   tell. Extracting the DAC takes about 2 minutes in each configuration run that holds it. At 1.3 V the
   extracted DAC gives counts of 127, 222 and 30 (``fs_err_pct`` -0.55, as before) in 11.9 minutes.

   A short mismatch run (``signoff sim signoff/sugrel.toml trim_dc --corner tt --samples 4``, 1.4 V,
   0 and 70 C, eight samples) reads ``dac_step_max_lsb`` up to 1.034 and ``use_pct`` up to 29.8%
   (sample 2 at 0 C) on the extracted DAC, against 1.029 and 26.7% for the former schematic with the
   same seeds. The devices differ, so the samples draw differently, and the 40-seed rows have not been
   run on the extracted DAC.

   Failures met on the way:

   - The first drawing failed Magic's latch-up rule LU.3 in 161 places, because the middle of a 320 um
     finger sat 160 um from the ring's taps, against 15 um. Tap stripes now cross the array after every
     third column, and the other groups every 24 um or at listed places.
   - The first tap stripes ended their contacts 0.3 um inside the ring, as the kit's ring does at its
     corners, which broke the contact spacing (licon.2). Ending their diffusion short of the ring then
     broke the diffusion spacing (diff/tap.3). A stripe's diffusion now runs into the ring's, and its
     contacts stop 0.6 um short of it.
   - With a stripe every 24 um the sink's order lost its symmetry, and MND sat 0.5 um off the centroid
     of MS. The sink and the unit cascodes now take their stripes at listed, mirrored places.

Narrower fingers in the small groups
   Splitting MU3, MU2 and MU1 into halves made their fingers narrower, and the models give a narrow
   finger more current for its width. The steps at which MU4, MU5 or MU6 takes over from every lower
   group (15 to 16, 31 to 32 and 63 to 64) fell from 0.943 to 0.869 LSB at tt (``dac_steps``, the
   schematic as drawn and extracted alike). The figures fit a finger that carries the current of
   W + 0.75 um. The spread stays inside the plan's 0.5 LSB, and a
   short step never leaves more than half a step after trim, so the units are kept at equal drawn width
   rather than corrected finger by finger.

Clocked cells
-------------

Latch undecided in simulation
   A fast latch (small tail, small loads) regenerated faster than the transient's 20 ns step could
   follow, and it stayed at its balance point and decided at random. The latch tail was set to 1 uA
   from vbn with 200 fF loads, for a regeneration time constant of several ns, and ``clocked_check``
   then gave no wrong decision at any corner. The R10 work below made the latch faster again, with
   gear integration and the channel's step control.

Flip-flop state overwritten at the clock edge
   With keepers as strong as the forward inverters, the slave's old state overwrote the master while
   both transmission gates conducted for an inverter delay. The keepers are now L=1, and the
   transmission gates run on delayed clock phases.

Decisions lost at the bias block's threshold (R10)
   ``clocked_check`` first ran with a fixed 0.95 V threshold. Taken from the bias block instead
   (vth = 0.863, 0.913 and 0.800 V at tt, ss_cold and ff_hot) and with the channel's solver settings
   (gear, KLU, 250 ns maximum step), the former cells lost decisions at every corner: the latch held
   the decision only on its dynamic nodes, which phi2 resets, and the flop's keepers were weak enough
   for a long step to overwrite them. On the final bench, run directly in ngspice with the former
   netlists, ``decision_errors`` read 9, 11 and 9 at tt, ss_cold and ff_hot, and ``bit_delay_ns``
   reached 30,007 at tt and 35,030 at ff_hot. Two changes mend it:

   - The comparator ends in an SR latch of two NAND gates on la and lb, in place of the two output
     inverters. q then holds each decision from its regeneration after phi1 rises to the next one, so
     the flop's capture at the fall of phi1 sits half a period from any change of its input.
   - The flop is a static master-slave flop of clocked inverters. Each stage has a clocked inverter at
     its input and another as its feedback, both at the forward strength, so every storage node is
     driven in both phases and the inputs see only gates.

   ``clocked_check`` now passes at all three corners. Figures from the schematic, with
   ``signoff sim signoff/sugrel.toml clocked_check --corner CORNER``:

   =======  =======  ===============  ============  =============  =========  ============
   corner   vth (V)  decision_errors  bit_delay_ns  nonoverlap_ns  supply_ua  kickback_uv
   =======  =======  ===============  ============  =============  =========  ============
   tt       0.863    0                22.4          30.0           2.23       157
   ss_cold  0.913    0                35.4          48.8           2.30       132
   ff_hot   0.800    0                16.9          19.8           2.28       176
   =======  =======  ===============  ============  =============  =========  ============

Transmission-gate flop lost its slave state
   The first static flop kept transmission gates at the stage inputs with clocked-inverter feedback.
   At ss_cold one capture out of 16 was lost: the slave, with its transmission gate off, flipped in
   the same accepted step (about 20 ns) in which the master took a new decision. An off transmission
   gate is still a channel between the master's node and the slave's storage node, and a Newton
   iterate that overshoots the master's node past a rail turns it on. Clocked inverters at the inputs
   leave no such path, and that version passed at all corners.

Bit changed at the rise of phi1 in the channel
   The first channel run with the new cells (tt) read ``bit_late_ns`` = 4965: bit changed five
   times at a rise of phi1, four in the +1% window and once in the -1% window, although the counts
   matched the bitstream. We reproduced it in a 300-clock transient of the three cells with vint a
   4 mV sine around vth (a scratch deck, not kept as a bench): with trtol 7 it showed at every corner,
   with trtol 1 (the channel's value, forced by its XSPICE devices) at ss_cold. Within one step of
   several ns the SR latch and both flop stages flipped together while la and lb were both high. Such
   a flip moves only a few fC on these nodes, under the default charge tolerance of 10 fC, so the
   step control accepted it. Each of q, qb, m1, m2, s1 and s2 now carries an 8 x 8 um MIM load
   (about 130 fF), so every change of state moves about 180 fC and the step control resolves it. The
   300-clock transient then showed no such change at any corner with trtol 1, but two remained at tt
   with trtol 7.

Bit changed once at ff_hot
   With the storage loads, the channel at ff_hot still failed ``bit_late_ns`` once: bit changed
   4.8 us from a fall of phi1, in clock 239 of the -1% transient (4816 ns), although the counter
   agreed with the bitstream. The flips came while la and lb drooped together during a slow
   regeneration, so the latch was made faster: its tail is now 2 uA (W=2, L=2) and its loads are
   5 x 5 um MIM (about 50 fF) in place of 10 x 10. It then resolves within a few ns of phi1's rise,
   where the transient takes short steps anyway. With the faster latch the 300-clock transient showed
   no change of bit away from a fall of phi1 at any corner, with trtol 7 and with trtol 1, for sines
   of 4 mV and 1.5 mV, and the channel passes at every corner (table under Benches and tools). Two
   more inverters before each phase driver, for faster phase edges, had been tried first and gave
   more such changes at trtol 7.

Clocked cells drawn by hand (R15)
   The three cells are drawn with wires, VDD at the top and VSS at the bottom. Body terminals and the
   local clock phases (clkn, clkp, phi2n) carry labels, and so do da, db, la and lb where they run
   from one group of devices to the next. Each drawing was netlisted by ``make netlists`` and compared
   with netgen (sky130A setup):

   ==========  ================================================  ==========================
   cell        compared against                                  result
   ==========  ================================================  ==========================
   clockgen    netlist of the former schematic (circuit kept)    circuits match uniquely
   comparator  netlist typed for the R10 design before drawing   circuits match uniquely
   dff         netlist typed for the R10 design before drawing   circuits match uniquely
   ==========  ================================================  ==========================

   The comparator and the flop were redrawn together with the R10 change, so their drawings were
   matched against the netlists that the design runs used, not against the former schematics.

Real-number model
-----------------

``model/sugrel_model.sv`` models the channel with real-valued currents and voltages, and counts its
bitstream with the counter's RTL. Every current is counted into the summing node:

- buffer: G_buf (I_inb - I_ina) + I_off
- trim DAC: I_dac0 + the sum of I_k over the set bits t_k
- reference: +k_p I_refp while bit = 0, -k_n I_refn while bit = 1
- transition charge: q_rise at each rise of bit and q_fall at each fall, on top of the reference
  current

The integrator keeps w, the charge on C_INT over C_INT, referred to the OTA's balance level v_bal.
C_INT dw/dt = -(I_sum - g s), where s is the summing node's distance from vsum and g its
conductance. Inside the swing vint = v_bal + w / (1 + 1/A) and s = -(vint - v_bal) / A. At either end
of the swing vint stops and the summing node takes the rest of w (s = vint - v_bal - w), so charge is
kept and leaks only through g. Each region is a linear equation, which the model solves exactly from
one event to the next (bit changes, decisions and input changes), so a 1024-clock window takes a few
milliseconds. The latch decides bit = (vint < vth + offset) when phi1 rises, t_phi1r after the rise
of clk, and bit follows t_phi1f + t_bit after the fall of clk. A change of bit moves w by -q / C_INT
at that moment.

Parameters
   ``scripts/model.py`` holds five short decks of the cells. They derive every parameter at the
   corner where they run, and the parameters are written to ``model_parameters.txt`` in the run
   folder, which the model reads through ``+params=PATH``. Without the plusarg the model takes the
   plan's nominal values and no transition charge. The ``model`` bench runs the decks side by side
   on four ngspice processes. The ``channel`` bench runs them one after another beside its three
   window transients, so each bench judges a model derived at its own corner in the same run.

   ========================  ==================================================================
   parameter                 deck, and how it is read
   ========================  ==================================================================
   ``buffer_gain``           ``model_dc``: buffer output current at +1% and -1% strain over the
                             change of the measured element currents (inb - ina)
   ``buffer_offset_na``      ``model_dc``: buffer output at zero strain
   ``dac_zero_na``,          ``model_dc``: DAC output at code 0, and each bit alone less code 0
   ``dac_bit0_na`` to
   ``dac_bit6_na``
   ``ref_p_gain``,           ``model_dc``: summing-node current less buffer and DAC in the two held
   ``ref_n_gain``            bit states, over the bench's 200 nA
   ``sum_conductance_ns``    ``model_dc``: summing-node current with the node 10 mV above and below
                             vsum, both bit states averaged
   ``vth_v``                 ``model_dc``: the bias block's vth
   ``c_int_pf``              ``model_cint``: AC current through C_INT's plates, copied from the
                             channel top
   ``ota_gain_db``           ``model_ota``: open-loop gain at 1 mHz, OTA biased by the bias block
   ``ota_balance_v``         ``model_ota``: output with the loop closed at DC and inp at vsum
   ``ota_swing_low_v``,      ``model_ota``: output levels where the incremental gain falls to
   ``ota_swing_high_v``      20 dB, from a DC sweep of the output's distance from its balance
   ``comparator_offset_mv``  ``model_clocked``: clockgen, comparator and flip-flop, vint stepped
                             to ±0.25 to ±2.75 mV around vth
   ``phi1_rise_ns``,         ``model_clocked``: mean delay from the clk edge to phi1's edge
   ``phi1_fall_ns``
   ``bit_delay_ns``          ``model_clocked``: mean delay from phi1's fall to the change of bit
   ``q_rise_fc``,            ``model_transition``: charge into the held summing node at each
   ``q_fall_fc``             change of bit beyond the held currents (below)
   ========================  ==================================================================

   The clip level is taken at 20 dB, where the output has all but stopped following its input. The
   project's own swing row (``ota_loop``) uses 60 dB, which would clip the model while the OTA still
   moves. The comparator's offset reads 0 at tt and ss_cold and -0.5 mV at ff_hot, each within
   the deck's resolution of ±0.25 mV.

Element currents and sensor conditions (R23, R24)
   The model is fed the currents that the elements carry on the transistors, not those of a nominal
   150 mV drop. ``model_dc`` reads vdd - vhold, ina - vhold and inb - vhold at zero, +1% and -1%
   strain. Each element's current at a strain is its own drop at that strain over
   R (1 + baseline)(1 + strain)(1 + tc (T - 27)), and the model is trimmed at the zero-strain pair.
   The pins move by about 3 uV for the 150 nA of a 1% step (about 21 Ohm), which is 0.3 nA at the
   element, so each strain keeps its own drop. The bench fails when these currents differ by more than
   0.5 nA from those that ``model_dc`` reads through the elements' 0 V sources
   (``element_error_na``).

   The baselines are set once, by the ``.param baseline_a baseline_b`` line of
   ``benches/sensor.inc``. The trim deck, the three window decks and the parameter decks include that
   file and set neither parameter again, and ``scripts/sensor.py`` reads the same line for the model's
   inputs and for the ideal count. The windows' strains (zero and ±1%) are ``sensor.WINDOWS``, and the
   temperature is the corner's. ``tests/test_sensor.py`` writes other baselines into a copy of the
   include and checks that the trim deck, every window deck and the model's inputs take them.

   ======================  ========  ========  ========
   figure                  tt        ss_cold   ff_hot
   ======================  ========  ========  ========
   ina - vhold (mV)        -1.157    -0.347    -2.322
   inb - vhold (mV)        -1.157    -0.347    -2.322
   element drop (mV)       151.196   150.396   152.350
   ``element_error_na``    0.074     0.092     0.053
   ======================  ========  ========  ========

   At ff_hot the elements carry 1.6% more than the nominal drop gives, which is 2.3 nA at +1%, or
   1.5 counts in 256 clocks.

Transition charge (R19, R22)
   A first-order loop with NRZ feedback is linear in what it does once a clock, but not in what it
   does at each change of bit, because the number of changes follows the input. ``model_transition``
   measures that charge on the built cells. It takes the clockgen, comparator, flip-flop and
   reference switch lines, with the wire loads of bit and bitb, from ``spice/sugrel.spice`` as they
   stand, so a change in the top's wiring reaches the deck. vint is driven 50 mV below or above vth
   through 1 kOhm, the summing node is held at vsum, and the bench's bias and reference sources feed
   the cells. The deck runs 28.6 clocks: bit held at 1 for six, held at 0 for six, then toggling for
   sixteen.

   A window runs from one rise of clk to the next and holds one possible change of bit near its
   middle. The held windows (from the third of each held run) give the summing-node current in each
   bit state. In each toggling window the charge is compared with the old state's current up to the
   edge and the new state's current after it, with the edge at the fall of clk plus the mean of the
   rise and fall delays of bit. q_rise and q_fall are the means of what is left over the rise and
   fall windows. A difference between the rise and fall delays is a charge of every pair, so it is
   kept in the figures.

   From ``signoff sim signoff/sugrel.toml model --corner tt,ss_cold,ff_hot -j 1`` (schematic cells,
   extracted buffer), with the top as drawn and with the planted slip below (patched copy of the
   project):

   =======  ==========  ==========  ====================  =====================  =====================
   corner   q_rise      q_fall      q_rise + q_fall       slip: q_rise, q_fall   slip: q_rise + q_fall
   =======  ==========  ==========  ====================  =====================  =====================
   tt       -2.54 fC    +2.75 fC    +0.21 fC              -1120, +1381 fC        +261 fC
   ss_cold  -3.83 fC    +3.52 fC    -0.30 fC              -1216, +1421 fC        +205 fC
   ff_hot   -1.88 fC    +3.05 fC    +1.17 fC              -1074, +1314 fC        +239 fC
   =======  ==========  ==========  ====================  =====================  =====================

   Each window's figure lies within 0.1 fC of the mean without the slip and within 0.75 fC with it.
   Without the slip q_rise and q_fall are a few fC of opposite sign, and their sum, the part that bends
   the transfer, stays within 1.2 fC at every corner. Bit's mean rise and fall delays from clk's fall
   differ by only 0.5 ns at tt and ff_hot and 1.3 ns at ss_cold (read from the same waveforms), which
   is at most 0.5 fC of the pair.

Loop pattern and the size of a slip
   The plan sized a slip with min(d, 1 - d) pairs of changes a clock, which holds for a bitstream that
   alternates at mid-scale. In this loop bit acts half a clock after the decision that sets it, and
   near mid-scale the bitstream runs in pairs (0110...). In the model with the parameter file of the
   unit tests (``tests/cases/model_parameters_good.txt``) and no transition charge (a scratch bench of
   2000 clocks at 15 inputs from -150 to +150 nA), the pairs a clock follow d up to d = 0.25 and then
   stay between 0.22 and 0.25 up to d = 0.75. The deviation of that flat-topped curve from its best-fit
   line over ±150 nA is about 0.1 (q_rise + q_fall) / T, half of the 0.196 in the plan (R19).

   The model's 1024-clock sweep with the tt parameters of the model bench, the pair charge added to
   q_fall alone (scratch runs of the model's sweep in Icarus):

   ==================  ===============
   q_rise + q_fall     ``inl_pct``
   ==================  ===============
   +0.2 fC (as drawn)  0.154% FS
   +77 fC              0.206% FS
   +150 fC             0.588% FS
   +261 fC             0.946% FS
   ==================  ===============

   A slip therefore needs about 130 fC a pair, not 77, to carry ``inl_pct`` past 0.5% FS at tt.
   Large charges at each edge move the pattern further, and the slip's own figures (-1120 and
   +1381 fC, the same pair of 261 fC) give 1.59% FS.

Planted steering slip (R22)
   The slips that we considered are ones that a designer makes in the steering drive of the built
   reference switch, whose P pair (MSP, MDP) and N pair (MSN, MDN) are gated by bit and bitb alone.
   Their charge was taken from ``model_transition`` on a copy of the top with the slip in place, at tt
   (scratch decks with the corner's header, run directly in ngspice):

   ======================================================  ==========  ==========  ===============
   slip in ``spice/sugrel.spice``                          q_rise      q_fall      q_rise + q_fall
   ======================================================  ==========  ==========  ===============
   none                                                    -2.54 fC    +2.75 fC    +0.21 fC
   switch's bitb from the comparator's decisionb           -1120 fC    +1381 fC    +261 fC
   switch's bit from the comparator's decision             -1393 fC    +1676 fC    +283 fC
   ======================================================  ==========  ==========  ===============

   A slip that only skews bitb against bit, such as bitb made by an inverter from bit, acts for its skew
   of a few ns against the half clock (5 us) of the slips above, so we expect it to stay far below
   130 fC. Such a slip was not simulated.

   We planted the first (``tests/faults/bitb_from_comparator.patch``). decisionb and bitb are both
   complementary outputs with alike names, and the top is hand-written, so the slip is one word. The
   comparator's output changes when the latch regenerates after phi1 rises, half a clock before bit
   follows. For that half clock a rising bit finds both P switches on and both N switches off, and a
   falling bit the reverse. In the tt waveform of the held node (the deck with v(irefn), v(irefp) and
   v(vdump) saved as well, scratch run), a rise goes as follows:

   - For about 0.35 clocks after the decision the summing node takes 170 nA in place of 200, because
     dump rises 3 mV above sum and takes part of the P current.
   - The bench source pulls irefn and the N cascode's drain down at 0.19 V/us (200 nA into about
     1 pF), from 0.33 to -0.43 V. The two N switches, gated at 0 V, then conduct from sum and from
     dump, and the current into sum falls to a few nA.
   - When bit rises, the N side draws 0.86 pC from the summing node within 50 ns to bring irefn back.

   A fall is the mirror image: irefp rises from 1.33 to 1.95 V while both P switches are off, and
   0.79 pC returns to the summing node when bit falls. The two edges nearly cancel and leave the pair
   charge in the table, about twice what 0.5% FS needs.

   ``fails = "spec:channel_inl"`` reruns only the model bench. On the patched copy
   (``signoff sim signoff/sugrel.toml model --corner tt,ss_cold,ff_hot -j 1``, 61 s for the three
   corners), ``inl_pct`` reads:

   =======  ==============  ===================
   corner   as drawn        with the slip
   =======  ==============  ===================
   tt       0.154% FS       1.591% FS
   ss_cold  0.153% FS       1.117% FS
   ff_hot   0.189% FS       1.318% FS
   =======  ==============  ===================

   The channel bench on the same patched copy at tt (``signoff sim signoff/sugrel.toml channel
   --corner tt --at vdd=1.5 -j 1``, 12 min 21 s) counts 134, 225 and 33 at zero, +1% and -1% on
   transistors, and the model beside it counts 134, 226 and 33 with the slip's own q_rise and q_fall,
   against 128, 224 and 30 as drawn. The zero count moves up by six on both, the most at mid-scale as
   the pair charge predicts. That run fails the channel bench's own checks, because vint takes 45
   clocks to come back from the operating point, so its rows read no value. The transistors under the
   slip were not run over a 1024-clock sweep.

Trim and counts
   The model is trimmed as the transistors are: at the zero-strain element currents it takes the
   code whose summing-node current, averaged over the two bit states, is nearest zero. The ``model``
   bench then counts 1024 clocks at 21 inputs from -150 to +150 nA of input current about that point
   (``model_sweep.csv``). ``inl_pct`` is the largest deviation of the 1024-clock counts from their
   best-fit line, in percent of the ideal span (768 counts). The ``channel`` bench counts 256 clocks
   at the element currents of its three windows and prints ``model_diff``, the model's count at +1%
   less the transistors', with the model's counts at zero and -1%.

   From ``signoff sim signoff/sugrel.toml model --corner tt,ss_cold,ff_hot -j 1`` (schematic cells,
   extracted buffer, 50 s for the three corners, about 17 s each):

   =======  ================  ==============  ============  ==================
   corner   model trim code   inl_pct (% FS)  C_INT (pF)    vint over the sweep
   =======  ================  ==============  ============  ==================
   tt       64                0.154           20.22         0.649 to 1.078 V
   ss_cold  64                0.153           22.67         0.722 to 1.105 V
   ff_hot   64                0.189           17.90         0.557 to 1.041 V
   =======  ================  ==============  ============  ==================

   From ``signoff sim signoff/sugrel.toml channel --corner tt -j 1``, which also runs the 1.3 V point
   of the stretch row, and ``--corner ss_cold --at vdd=1.4`` and ``--corner ff_hot --at vdd=1.6``
   (schematic cells, extracted buffer). Wall times are for the trim, the three window transients and
   the model's decks beside them, with the machine at a load of 6 to 12 from other work. The model's
   decks finished within 40 s of the start at tt:

   ===========  =========  ============================  ============================  ==========  ==========
   corner       trim code  transistors (zero, +1%, -1%)  model (zero, +1%, -1%)        model_diff  wall time
   ===========  =========  ============================  ============================  ==========  ==========
   tt           64         128, 224, 30                  128, 223, 31                  -1          10 min 56 s
   tt, 1.3 V    64         128, 222, 31                  128, 222, 31                  0           10 min 16 s
   ss_cold      64         128, 228, 25                  128, 228, 25                  0           9 min 27 s
   ff_hot       64         128, 216, 38                  128, 217, 38                  +1          11 min 11 s
   ===========  =========  ============================  ============================  ==========  ==========

   The 1024-clock counts step by about 38.4 counts for each 15 nA, and what is left of the line is one
   count of quantisation (0.13% FS). The parameters at each corner (model bench):

   ========================  =========  =========  =========
   parameter                 tt         ss_cold    ff_hot
   ========================  =========  =========  =========
   ``buffer_gain``           0.99910    0.99884    0.99908
   ``buffer_offset_na``      -0.579     -0.793     -0.260
   ``dac_bit0_na``           15.958     15.637     16.290
   ``ota_gain_db``           92.56      90.98      92.19
   ``ota_swing_low_v``       0.005      0.004      0.004
   ``ota_swing_high_v``      1.487      1.383      1.588
   ``comparator_offset_mv``  0          0          -0.5
   ``sum_conductance_ns``    4.1        4.4        3.8
   ``vth_v``                 0.8632     0.9131     0.7997
   ``phi1_rise_ns``          72.6       122.4      49.4
   ``phi1_fall_ns``          40.5       69.6       26.7
   ``bit_delay_ns``          11.1       18.9       7.8
   ``q_rise_fc``             -2.54      -3.83      -1.88
   ``q_fall_fc``             +2.75      +3.52      +3.05
   ========================  =========  =========  =========

Balance level outside the swing
   The model first stopped when the OTA's balance level lay outside its swing. With a weak output
   device the balance moves above the top of the swing, although the integrator still works: vint
   modulates around vth, not around the balance. The check now requires only a swing that is not
   empty.

Planted OTA output fault not caught (R7)
   ``tests/faults/ota_output_tenth.patch`` draws M5 at W=2 in place of W=20, a tenth of its size
   for the 8 uA of the output sink. The top of the swing falls from 1.38 to 1.26 V at ss_cold (20 dB
   points, ``model_ota``), but vint reaches only about vth + 0.155 V at -1%, so the integrator does
   not clip within ±150 nA and ``inl_pct`` does not move. The fault is not caught.

   Beyond that, clipping at the OTA's output moves no count in this loop. The current that C_INT can
   no longer take goes on charging the summing node, and every cell there is a current source (3.8
   to 4.4 nS in all), so the charge is kept until the bit reverses. The comparator sees the clipped
   vint, which stays on the same side of vth. The transistors agree. The channel's -1% window
   at ss_cold was run under three sizes of M5 in a copy of the project (probe deck, not kept), and
   the model was run at the same input with parameters from the same cells (the model bench's
   block decks on the copy's netlists):

   ==========  ======================  ==========================  ====================  ============================
   M5 width    swing top at 20 dB (V)  vint peak, transistors (V)  vint peak, model (V)  count, transistors and model
   ==========  ======================  ==========================  ====================  ============================
   20 (drawn)  1.383                   not run                     1.062                 25 and 25
   2           1.265                   1.0675                      1.0628                25 and 25
   1           1.116                   1.0647                      1.0604                26 and 25
   0.7         0.961                   1.0341                      0.9606                26 and 25
   ==========  ======================  ==========================  ====================  ============================

   The transistor count at -1% and ss_cold with the drawn cells is 25 (channel bench, Results of the
   project overview). At W=0.7 the transistors clip: vint stays within 5 mV of its 1.034 V top for
   74 us of the window, 33 mV below the unclipped peak, and the count moves by one. The model clips
   lower, at its 20 dB point, since the OTA's gain at its balance is only 18.5 dB there, and keeps the
   count. At W=0.6 the OTA deck reads a gain below unity and the top of the swing at 0.65 V, below
   vth (0.914 V), so the integrator no longer works at all, and the model stops on its gain check.
   A bench that stops is no catch.

   Under the patch itself, the model bench on a patched copy (``signoff sim signoff/sugrel.toml model
   --corner tt,ss_cold,ff_hot -j 1``, schematic cells, extracted buffer, 58 s for the three corners)
   reads ``inl_pct`` 0.160, 0.153 and 0.189% FS at tt, ss_cold and ff_hot against 0.154, 0.153 and
   0.189% FS as drawn, with the top of the swing at 1.409, 1.265 and 1.527 V and vint at most 1.078,
   1.104 and 1.041 V over the sweep, so ``channel_inl`` holds and the fault is not caught. The sweep
   under the W=0.7 cells at ss_cold (block decks of the earlier model bench on the copy's netlists with
   signoff's ngspice settings, run outside signoff, no transistor window) gave 0.153% FS. A fault
   that is to move ``inl_pct`` has to act through a path that is not linear in the input, such as the
   charge at each change of bit (the planted steering slip above) or the counter's saturation at 1023.

   The fault stays in ``signoff/sugrel.toml`` as a listed miss. Since the model bench lost its
   transistor window its row reruns in about a minute for the three corners, so it runs in every CI
   run.

Transition deck slowed by a 0 V source on vss
   The first ``model_transition`` deck tied the top's vss to ground through a 0 V source. The
   transient then needed about 50 Newton iterations a time point (2 us took 27 s, 2362 accepted and
   785 rejected points), and a run of 28 clocks did not end in 11 minutes. With vss written as
   ground in the lines taken from the top, the whole deck takes about 11 s.

Figure line split by a note
   A model bench run at tt failed with "missing from the log: raised_na": ngspice wrote a note on
   stderr into the middle of the line ``raised_na = -2.0019...``, because its stdout was block-buffered
   into the log file. ``scripts/spice.py`` now runs ngspice under ``stdbuf -oL``.

Element currents off at ±1%
   The first model inputs took the zero-strain drop at every strain, and ``element_error_na`` read
   0.373 at tt against the DC deck's element currents at ±1%. The pins move with the element's
   current, so the drops are now read at each strain, and the figure is 0.074.

Benches and tools
-----------------

Channel transient split by window (R11, R14, R16)
   The channel first ran as one transient of about 970 clocks with the three windows in a row, at
   23 to 27 minutes a corner. ``scripts/channel.py`` now runs the trim procedure, then one transient
   for each window (zero, +1%, -1%) in its own ngspice process on one thread, with ``.option klu``
   and gear integration. Each transient leaves its operating point with the integrator railed,
   recovers at zero strain, steps the strain to the window's value at clock 24, and opens its
   256-clock window at clock 40. The counter's ``adc_bridge`` has one threshold at half the supply,
   and reset and start change a quarter period away from the clock edges. The bench fails when, in
   any window:

   - the counter's code differs from the ones of v(bit) at the rising edges of clk
     (``count_mismatch``),
   - bit changes more than 100 ns from the nearest fall of phi1 (``bit_late_ns``),
   - vint lies outside its modulating range in the four clocks before the window opens, or
   - the recovery from the operating point (``recovery_clocks``, the clock of vint's last excursion
     before the strain step) exceeds half of the 24 clocks before the step.

   With the single threshold, none of the nine transients of the final runs printed a d_cosim time
   reversal.

   The ideal count now follows the active element's current with its baseline
   (``measure.ideal_count``). The bench keeps both baselines at zero, so its figures did not move.

Channel figures with the new cells
   From the schematic, with ``signoff sim signoff/sugrel.toml channel --corner CORNER --at
   vdd=VDD -j 1`` at the corner's own supply. The ideal counts are 128, 223.05 and 31.03 at tt. Wall
   times are for the trim procedure and the three transients side by side, on a machine that other
   work kept at a load of 7 to 10. The counts are those of the final cells. With the cells of the note
   "Bit changed once at ff_hot" (slower latch), tt read 128, 222 and 31 and ss_cold the same as below.

   =======  =========  =======================  ============  ==========  ========  ==============  ===========  ===============  ==========
   corner   trim code  counts (zero, +1%, -1%)  zero_err_pct  fs_err_pct  power_uw  count_mismatch  bit_late_ns  recovery_clocks  wall time
   =======  =========  =======================  ============  ==========  ========  ==============  ===========  ===============  ==========
   tt       64         127, 222, 31             -0.52         -0.55       129.3     0               11.7         9                7 min 30 s
   ss_cold  64         126, 226, 25             -1.04         -1.29       118.7     0               19.3         9                7 min 58 s
   ff_hot   62         125, 215, 34             -1.56         -0.27       139.8     0               8.3          10               7 min 54 s
   =======  =========  =======================  ============  ==========  ========  ==============  ===========  ===============  ==========

   The worst recovery, 10 clocks at ff_hot, is under half of the 24 clocks before the strain step.
   At 1.3 V and tt (the stretch row, ``--at vdd=1.3``) the counts read 127, 221 and 31, with
   ``fs_err_pct`` = -1.07, ``power_uw`` = 107.7, ``bit_late_ns`` = 16.6 and 7 recovery clocks, in
   7 min 34 s.

KLU against the sparse solver
   The three transients of the final tt run were run again on the same decks with ``.option klu``
   removed, directly in ngspice. The counts are within one of each other, and the transients took
   about as long (both runs under the same outside load):

   ==============  ==========  =========  =========  ===================
   solver          zero count  +1% count  -1% count  three transients
   ==============  ==========  =========  =========  ===================
   KLU             127         222        31         7 min 26 s
   sparse          128         222        31         7 min 53 s
   ==============  ==========  =========  =========  ===================

   With the previous latch (1 uA tail, 200 fF loads) both solvers gave 128, 222 and 31 at tt.

Slow recovery of the -1% window
   The first split run (tt) stepped no strain and started each window at its own strain. At -1% the
   reference current returns a railed integrator at only 50 nA net, about 25 mV a clock, and vint was
   still 109 mV outside its modulating range when the window opened at clock 24
   (``recovery_clocks`` = 25). At zero strain the net current is 200 nA, so every window now recovers
   at zero strain first.

Strain ramp through the +1% window
   The first channel runs wrote the strain waveform with the wrong corner after each step, so the
   strain fell linearly from +1% to zero through the +1% window, and the count read 194 against an
   ideal 223 at tt. The waveform is now built by ``strain_points`` in ``scripts/channel.py`` and a
   test checks that each window's strain holds from its opening to its reading.

Flip-flop states lost to trapezoidal ringing
   At ss_cold the first channel run never settled. The integrator left the operating point at the low
   rail and took more than 60 clocks to come back, because in most clocks the bit fell to the latch's
   reset level while phi1 was high and only half of the reference charge reached the summing node.
   Trapezoidal integration rings on the latch and flip-flop nodes. Reruns of the first 700 us at
   ss_cold with gear integration, with and without a 0.1 fF charge tolerance, showed no such clock
   and settled within 15 clocks, and gear alone took no longer than the default. ``clocked_check``
   already used gear integration, and the channel transient now does too.

Recovery of the whole channel from its operating point
   With every cell merged (extracted buffer with its servo and clamp, the DAC with its kick, the new
   clocked cells), the channel's operating point lands with the summing node near 0.17 V, the
   subtractor's drain pa near 0.24 V and vint at the upper rail, at tt, ss_cold and ff_hot (an ``op``
   of the channel deck at each corner). The transient pulls out of it, but the recovery took 12 clocks
   at tt and 20 at ss_cold, against the 12 that 24 clocks before the strain step allowed
   (``signoff sim signoff/sugrel.toml channel --corner ss_cold``). The strain now steps at clock 48
   and the window opens at clock 64, twice the worst recovery at 1.4 V and above. With that, the
   counts at ss_cold are 126, 227 and 24 (code 63) and at ff_hot 128, 216 and 37 (code 65), with
   ``recovery_clocks`` 20 and 12, from the schematic of every cell but the extracted buffer. With the
   buffer's recovery path (note "Recovery path" under Buffer and bias) the tt run recovers in 6 clocks
   and reads 126, 221 and 29 at code 64, as before (``signoff sim signoff/sugrel.toml channel --corner
   tt -j 1``, extracted buffer).

Low-supply stretch row out of range
   At 1.3 V the same start did not recover in time: at tt vint was still at the upper rail at clock 40,
   and at ss, 0 C, 1.3 V it was 63 mV outside its modulating range when the windows opened at clock 64
   (``recovery_clocks`` 48). A wider clamp (MCL W=4, L=1) moved pa by 0.1 V and pg not at all (``op`` of
   the tt deck at 1.3 V). A 400 us run of the zero window's deck at tt and 1.3 V, with the buffer's
   device currents saved (schematic buffer), showed the cause. The servo holds pa at out, so pa fell
   with the summing node, to 0.19 V, where M3B and its cascode leave saturation. MP1 then carried only
   what M3B sinks at that level (10.43 uA), MP2 copied it into the summing node, and M3A, with its drain
   at 0.26 V, sank 10.68 uA. The shortfall of 0.26 uA is larger than the 0.2 uA reference current, so
   sum and vint stayed where they were for the whole run.

   The buffer now holds pa up in that state (note "Recovery path" under Buffer and bias). In the same
   run the operating point lands with pa at 0.42 V, MP1 and M3B at 10.75 uA and the subtractor 0.13 uA
   ahead of M3A, the reference current lifts sum, and vint is back in its modulating range within
   8 clocks. At ss, 0 C, 1.3 V the same deck lands with pa at 0.35 V and also recovers within 8 clocks.
   The channel at tt and 1.3 V (``signoff sim signoff/sugrel.toml channel --corner tt -j 1``, which
   also runs the stretch row's point, extracted buffer) then reads:

   =========  =======================  ============  ==========  ========  ==============  ===========  ===============
   trim code  counts (zero, +1%, -1%)  zero_err_pct  fs_err_pct  power_uw  count_mismatch  bit_late_ns  recovery_clocks
   =========  =======================  ============  ==========  ========  ==============  ===========  ===============
   63         133, 228, 36             2.60          2.58        109.7     0               16.6         7
   =========  =======================  ============  ==========  ========  ==============  ===========  ===============

   ``low_supply_stretch`` is met with 0.42% FS to spare. Every count is about five above its ideal
   (128, 223.05 and 31.03), which is the trim residual at 1.3 V: the search left 0.50 LSB (7.7 nA) at
   code 63, half a step. At ss, 0 C, 1.3 V, which is no row, the channel now converts as well
   (``--corner ss_cold --at vdd=1.3 -j 1``, extracted buffer): counts 130, 230 and 28 at code 63,
   ``fs_err_pct`` 0.79% FS, ``recovery_clocks`` 7, ``count_mismatch`` 0, ``bit_late_ns`` 24.9 and
   ``power_uw`` 111.3. At ff, 70 C, 1.3 V the channel converted before the change (fs_err_pct
   2.85% FS).

   Two budgets are short at 1.3 V. At tt, M2A, M2B, M3A and M3B keep 0.148 V of saturation margin
   against the plan's 0.15 V (operating point of the trim circuit at code 64, schematic). vcn was not
   moved, since the drain level of the mirror quad also sets the buffer's part of the zero drift, which
   has 0.16 nA to spare at ff_hot. At ss, 0 C, 1.3 V the servo reaches the end of its range (x at
   0.32 V, MFX off) and leaves pa 45 mV below out while the channel modulates (window deck, schematic
   buffer).

Counter image missing
   A channel run in a tree where ``make rtl`` had not run read "the counter is not ready" in every
   window, because ``d_cosim`` only warns when its image is missing and the counter's outputs stay low.
   ``scripts/channel.py`` now fails at once when ``build/rtl/sugrel_counter.vvp`` is missing, and a test
   covers it.

Operating point reached by true gmin stepping
   At ff_hot ngspice printed "Warning: Dynamic gmin stepping failed" before "True gmin stepping
   completed", and the log check failed the run on the word "failed". ``scripts/spice.py`` now passes a
   failed stepping method only when a later line reports a completed one, and tests cover the recovered
   case, a run where every method failed, and a completion that came before the failure.

   With the cascoded DAC and the buffer's recovery path, the channel's operating point at ff_hot
   failed both gmin methods and completed by source stepping. The pattern of failed methods left out
   "True gmin", so the check failed that run on the second warning although the operating point had
   converged (clean-clone CI run of commit bc997a6). It now lists every method ngspice names, and a test
   covers a source-stepping recovery after both gmin methods failed, and a true gmin failure with no
   completion after it.

Window check narrower than the modulating range
   The channel's window check first allowed vint from 0.15 V below vth to 0.32 V above it, read from
   the plan's level table. At +1% a clock with bit = 0 ramps vint down by 175 mV, and the bit acts half
   a period after the decision, so a loop that modulates normally reaches about 0.26 V below vth. The
   tt run with gear integration read 0.158 V below vth in the four clocks before the +1% window, with
   the counts in place (127, 221 and 30), and the check failed it. The lower bound is now 0.27 V below
   vth, from the worst integrator swing found in the design review. A railed integrator sits near a
   supply, so the check still fails a loop that has not recovered.

d_cosim time reversal
   The first tt channel run with the counter in the loop failed on the line "Error: time reversal
   (0.008355002506->0.008355001596) in Icarus Shim VPI!". Icarus runs ahead of ngspice, and the shim
   reports every step that ngspice rejects after Icarus has passed it. The counter's inputs change only
   at clock edges, half a period from the edge that samples them, so a step back of 0.9 ns cannot move
   a count. ``scripts/spice.py`` now passes such a line when the step back is under 100 ns and still
   fails a longer one or one that goes forward, and tests cover each case.

Trim records overwritten
   ``make trim`` was first written to run ``signoff sim`` at each corner into one folder. ``signoff sim``
   empties the folder it writes, so the earlier corners' records would have been gone before the table
   was collected. This was found by reading the rule before it ran. Each corner now writes its own
   folder under ``build/trim``.

d_cosim port order
   ``d_cosim`` takes each vector most significant bit first. The counter's inputs are listed in that
   order in ``scripts/channel.py``.

Vector length in a control block
   ``echo`` of ``length()`` inside a control block gave an error in ngspice 45. ``buffer_dc`` reads the
   sweep length through a vector.

Linearity windows stopped at one hour
   ``make linearity`` and ``make linearity-fault`` were started side by side, ten 1024-clock
   window transients on 8 cores with a 320-clock channel run beside them. After 60 minutes
   ``scripts/spice.py`` stopped a window of the design's run with Python's "timed out after 3600
   seconds", a limit of its own that every ngspice run carried, and the run failed with no figure. The
   run under the slip, started five minutes later, was ended before it reached the same limit. The bench's
   own time-out in ``signoff/sugrel.toml`` is 120 minutes for ``linearity``. ngspice runs now carry no
   time limit of their own, and the bench's ``minutes`` stops a run that hangs.

Linearity windows stopped at two hours
   ``make linearity`` and ``make linearity-fault`` of commit 8f33be6 were started side by side, ten
   window transients of 1080 clocks (56 to settle and 1024 counted) on 8 cores, one thread each. Both
   runs were stopped by the bench's own limit of 120 minutes, with every window still running after
   about 95 CPU-minutes, and gave no figure. A probe of the same tt deck cut to its first 120 clocks,
   run beside them, took 534 CPU-seconds, 4.5 s a clock, and the later clocks ran slower than that.
   Ten processes on eight cores gave each about 0.8 of a core. The bench's limit is now 240 minutes,
   and the two runs are made one after the other, not side by side.

   ``make linearity-fault`` of commit 829d057 then ran beside a CI run for its first hour, was paused
   for 17 minutes so that the CI run's channel bench would end within its own limit, and ended 130
   minutes after it started, each window taking about 95 CPU-minutes. Under the slip the transistors'
   INL was 1.175% FS and the model's 1.122% FS, with residuals that differ by at most 0.41 counts
   (``doc/linearity_fault.csv``). ``make linearity`` on the design as drawn was not run again.

Two linearity runs started in one checkout
   ``make linearity`` and ``make linearity-fault`` were started within seconds of each other in one
   checkout. Both depend on ``make all``, whose layout step always redraws ``build/layout``, so the two
   redrew it at once and the first stopped with "no build/layout/trim_dac.gds". The run under the slip
   builds its own tree in its copy, so ``make linearity-fault`` no longer depends on ``make all`` in the
   checkout, and the two may start together.

A low priority that did not hold
   The run under the slip was started with ``nice -n 19`` beside a clean-clone CI run, so that CI would
   keep the cores. On this machine the kernel groups each session's processes (autogroup scheduling), and
   nice acts only within a group, so the five linearity windows took about 0.8 of a core each while the
   CI run's ten channel windows, in another group, took about 0.3. The group's own nice
   (``/proc/PID/autogroup``) set to 19 gave the CI run the cores, and the linearity processes were
   paused for the CI run's last 17 minutes so that its channel bench would end within its 60-minute
   limit, which it met with about two minutes to spare. A run whose time is to be read is made alone.

CI over 30 minutes
   The clean-clone CI run of commit 4e706cf took 2,208 s on 8 cores with the configurations one after
   another, and a run of commit 3f84fa6, with the three configurations side by side, 2,033 s (the
   project's CI: 2,013 s). Read from that run's folders:

   - Start, 3.4 minutes: ``make all``, then Magic's extraction of the trim DAC, 35 s to read its
     flattened GDS and 77 s to extract it. The array's full rows of diffusion contacts gave 84,000
     licon and 63,000 mcon cuts, and a trial on the same GDS with four in five licon cuts taken out
     read and extracted in 23 s.
   - Spec, 27 minutes: the twelve window transients (three windows at tt, ss_cold, ff_hot and at
     1.3 V) ran from 3.5 to 30.5 minutes at a load of 12 to 14. The three ff_hot decks, run again
     alone with ``/usr/bin/time``, took 627 to 649 s each, so the windows alone are about 130
     CPU-minutes, and every other bench (40-seed runs, the flow, the model's decks) shares the cores
     with them.
   - Faults, 3.4 minutes: each fault extracts the DAC again.

   In a 256-clock window ngspice takes about 330 time points a clock. About 145 follow each clock
   edge (the source's breakpoints, the clock generator, the latch and the flop switching, with steps
   down to 13 ps), and only 36 come from the 250 ns step limit, so a looser step limit would gain
   little. Gear integration of order 2 at most (``maxord=2``) made a 70-clock window slower, 155 s
   against 145 s, and was dropped. Looser tolerances would move the charge that the counts and the
   model's agreement rest on, and were not tried.

   Two changes were made. The DAC's fingers now have diffusion contacts over the middle quarter of each
   source and drain (``diffcov 25``), with local interconnect and metal1 along the whole of it; the
   largest finger current is 1 uA, in a 32 um finger of length 0.5 (operating point at ff_hot, every
   trim bit set), an estimated 1.5 mV at most along 12 um of uncontacted p+ diffusion 0.29 um wide at
   about 190 ohm/sq, and the next largest carries 0.5 uA. ``signoff run signoff/trim_dac.toml``
   then extracted the DAC in 39 s against 120 s, with DRC and LVS clean and ``dac_alone.step_max_lsb``
   unchanged in every printed digit (1.02169, 1.02081 and 1.02305 LSB). Below the specification's 1.4 V
   the channel bench runs the +1% window alone, which is all that the stretch row reads, and leaves out
   the model's decks, which no row reads there; ``tests/test_channel.py`` covers the choice. The
   datasheet now gives only the +1% count at 1.3 V.

   With these changes the clean-clone CI run of commit 589707a took 1,817 s, still just over 30
   minutes. Commit 8f33be6 then stepped the strain at clock 40 and opened each window at clock 56, 8
   clocks earlier than before (the recovery from the operating point took 13 clocks at most, at
   ff_hot), and set the step limit to a twentieth of a period. In the clean-clone CI run of commit
   829d057 the windows (-1%, zero, +1%) gave 30, 127 and 223 at tt, 25, 127 and 228 at ss_cold and 37,
   127 and 217 at ff_hot. In the run of commit 589707a they gave the same but for 128 at zero at
   ss_cold, so the zero count now reads 127 at every corner, -0.52% FS against the ±2.2% FS budget at
   tt, one count from the ideal 128. ``model_diff`` read 0, 0 and -1, as before. That run took 4,005 s
   because a ``make linearity-fault`` run shared the 8 cores with it for most of its time, so the
   time of the shorter windows alone was not measured.

Counter
-------

The counter (``rtl/sugrel_counter.sv``) counts the ones of the bitstream over 256 clocks (long = 0) or
1024 clocks (long = 1). Its behaviour as the channel uses it, and as ``counter_bench`` holds it:

=============================  ===================================================================
case                           behaviour
=============================  ===================================================================
window                         opens at the rising edge that samples start high, and counts the
                               bit at each of the next 256 or 1024 rising edges; the bit at the
                               opening edge is not counted
end of window                  code and ready change at the last counted edge; code then holds
                               until the next window ends, and ready falls when the next one opens
saturation                     a count above 1023 reads 1023 (1024 ones in a long window)
start during a window          ignored, up to and including the last counted edge
start high at the end          a window opens at the edge after the last counted one, so windows
                               run back to back and ready is high for one clock
long during a window           ignored; long is sampled with start
reset (rst_n low)              code 0 and ready 0 at once, no window open; a new start is needed
=============================  ===================================================================

Reset is asynchronous in both directions, so the controller that drives rst_n must release it away
from a rising edge of clk, as the channel bench does (a quarter period after an edge). The flow
times that release as a recovery check.

Counter bench
   ``benches/counter_bench.sv``, run by ``scripts/counter_sim.py counter_bench``, drives one counter
   with bitstreams that the bench writes (zeros, ones, alternate, a 16-bit LFSR, ones only at the
   opening edge and the first and last counted edges, a one only at the opening edge, all ones but
   one) and runs ``sugrel_model`` on the same clock and controls with its own bitstream. The
   reference is a plain count of the ones at the rising edges that the bench expects to be counted,
   taken from what it sent (or, for the model, from the model's ``bitstream`` port), saturated at
   1023. After every edge of a window it checks ready low and the code held, and after the last edge
   ready high and the code equal to the reference. The sequence covers 256- and 1024-clock windows,
   windows back to back, start raised inside a window and over its last clocks, long flipped inside
   a window, reset inside a 256- and a 1024-clock window (code and ready cleared at once, then no
   window for the window's length and 8 clocks more), saturation, and the model at zero, +1% and -1%
   strain. Every failed check is listed, and ``failures`` is the last figure. An unknown model bit at
   a sampling edge is a failure, and a watchdog stops a sequence that runs past 20,000 clocks with no
   figure.

Reset test
   ``benches/counter_reset.sv``, run by ``scripts/counter_sim.py counter_reset``, starts the counter
   with every input unknown (the clock too), starts the clock, asserts rst_n with start, long and
   bitstream still unknown, then drives them to legal levels, releases reset and runs one 256-clock
   window on an LFSR bitstream. From the assertion of reset on it counts the output bits that are X or
   Z 1 ns after every clock edge (``unknown_outputs``). A run in which ready did not rise exactly once
   stops with no figure.

Flow
   ``flow/counter.sh`` runs the stock ORFS flow (``make finish drc``) for sky130hd in a folder of its
   own (the bench's run folder, or ``build/flow`` from ``make flow``) on three cores, with
   ``flow/config.mk`` and ``flow/counter.sdc``. OpenROAD then times the final database with its SPEF at
   each corner in an OpenROAD run of its own (``flow/sta.tcl``), and ``scripts/flow_report.py`` reads the
   detailed router's DRC report, KLayout's DRC database and the two timing reports. It fails with no
   figure when a report is missing or unreadable, when a corner's report names another corner, when
   ``check_setup`` reports anything, or when the constraints as the timer wrote them back lack a 5%
   derate, early or late, on cells or nets.

   =====================  ===============================================================
   setting                value
   =====================  ===============================================================
   corners                slow: ``ss_n40C_1v40``, fast: ``ff_n40C_1v65`` (they bracket 1.4 to
                          1.6 V and 0 to 70 C)
   floorplan              die 90 x 90 um, core 70 x 70 um, placement density 0.5
   repair                 hold and setup margins 0.1 ns; after the tree the SDC is read again
                          with propagated clocks and timing is repaired (``flow/post_cts.tcl``)
   clock                  10,000 ns, uncertainty 0.2 ns setup and 0.05 ns hold
   start, long, rst_n     input delay 2,500 ns min, 7,500 ns max (a quarter period from an edge)
   bitstream              input delay 4,500 ns min, 5,500 ns max (changes near the fall of phi1)
   code, ready            output delay 0 min, 2,000 ns max, 10 fF
   drivers                ``sky130_fd_sc_hd__buf_2`` on every input
   derate                 0.95 early and 1.05 late, on cells and on nets
   DRC                    the stock KLayout deck, run from a copy set to one thread
   =====================  ===============================================================

   The SPEF comes from the flow's one OpenRCX rule set, so both corners are timed on nominal
   parasitics, not on maximum RC at the slow corner and minimum RC at the fast one.

Figures
   Each from ``signoff sim signoff/sugrel.toml BENCH --corner tt`` (the benches have no corners).

   ==================================  ==========  ===========================================
   figure                              value       run
   ==================================  ==========  ===========================================
   ``counter_bench.failures``          0           counter_bench, model merged in (below)
   ``counter_reset.unknown_outputs``   0           counter_reset, 550 samples
   ``counter_flow.drc_violations``     0           counter_flow (router 0, KLayout 0)
   ``counter_flow.setup_slack_ns``     2495.618    counter_flow, slow corner (fast: 2499.063)
   ``counter_flow.hold_slack_ns``      0.328       counter_flow, fast corner (slow: 1.545)
   ==================================  ==========  ===========================================

   The flow and its DRC take 73 to 87 s of wall time on three cores, and the whole bench about 90 s
   (``make flow``: 89 s). The worst setup path runs from start, and the worst hold path is a register's
   own feedback.

   The bench was written before the model landed. It ran first on a small first-order charge-balance
   stand-in with the model's ports, kept outside the project, and then, through ``signoff sim``, on a
   copy of the project with ``model/sugrel_model.sv`` merged in, at the model's nominal parameters.
   Both read 0 failures over 58,332 checks and 14,586 clocks, and counted 128, 223 and 31 in 256 clocks
   at zero, +1% and -1%.

Bench checked against slips
   On scratch copies of the RTL, with the stand-in model unless a line says otherwise, outside CI:

   - the end-of-window test inverted (``tests/faults/window_one_clock.patch``, each window one clock
     long): 34,534 failures on the stand-in, and 33,154 through ``signoff sim`` on a patched copy of
     the project with the model merged in,
   - a 255-clock short window: 64 failures,
   - the code cleared when a window opens: 20,992 failures,
   - the saturation removed: 1 failure (the 1024 ones read 0),
   - the code left out of the reset (reset test): ``unknown_outputs`` 5,330.

Flow under a caller's job server
   The CI run of commit 3f84fa6 failed on ``counter_route``, ``counter_setup_slack`` and
   ``counter_hold_slack``, which gave no value: the flow stopped at once with "No rule to make target
   .../2_1_floorplan.sdc". ``make test`` had started running the three configurations with ``-j 3``, and
   the stock flow's ``make``, started by ``flow/counter.sh`` under ``signoff run``, inherited MAKEFLAGS
   with the job server and ran its floorplan steps side by side. ``flow/counter.sh`` now unsets
   MAKEFLAGS, MFLAGS and MAKELEVEL before it starts the flow. Run from a two-target Makefile under
   ``make -j 3 --output-sync=target``, the old script failed the same way and the new one finished in
   96 s with the slacks above.

Timing report section broke the first flow run
   The first run of ``flow/counter.sh`` ended after the flow with "wrong # args" in ``flow/sta.tcl``,
   whose last report section passed an empty ``puts`` through ``uplevel``. The section was dropped.

String patterns in Icarus
   The first counter bench chose its patterns by a ``case`` on strings. Icarus 13 compiled it, and
   vvp printed "%cmp/u operand width mismatch" for every bit filled, so every pattern came out zero,
   and the watchdog (then 12,000 clocks) stopped the sequence, which takes 14,586 clocks. The patterns
   are now an enum and the watchdog is at 20,000 clocks.

Run folder of the Icarus runner
   With a relative ``--out`` folder, vvp ran in that folder and could not open the image under the
   same relative path. The runner now resolves the folder first.

Derate order in the written SDC
   OpenSTA writes a derate that covers only cells as ``set_timing_derate -cell_delay -early``, kind
   before edge. A trial ``write_sdc`` showed it before the parser first ran, and the parser now reads
   the flags in any order and refuses any flag that it does not know.

Noise estimate
--------------

Method
   ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the
   channel's noise is an estimate from ``.noise`` (``benches/noise.sp``, bench ``noise``, figures only).
   The deck holds the bias block, the buffer, the trim DAC at code 64, the reference switch with bit
   held, and the OTA with the eight C_INT plates and the wire loads of ``spice/sugrel.spice``. The
   comparator, held in its reset phase, loads vint. A 1 TH inductor from vint to sum sets the operating
   point. Every current into sum sees the same feedback, so the inductor does not change the
   input-referred figure. An AC test current into sum (0 A at DC) refers
   the noise at vint to a summing-node current. Both bit states are run, and the worse density at each
   frequency is kept. It is weighted by sinc²(f n / fclk) for an n-clock count and integrated from
   0.1 Hz to 1 MHz. Above 4 / T the lobes are finer than the 40 points a decade, and their mean
   1 / (2 (pi f T)²) stands in.

Sensor elements made no noise
   The benches' sensor elements are behavioural current sources, which are silent in ``.noise`` (a B
   source in a small deck gave no noise vector). The noise deck draws each element as a plain 10 kOhm
   resistor with tc1 = 2e-3, which ngspice gives thermal noise. At 100 Hz and tt the active element read
   1.284 pA/sqrt(Hz) at the summing node, against 1.288 pA/sqrt(Hz) for 4kT/R at 27 C, and the deck
   prints the elements' share of the density (``sensor_share_100hz_pct``, 0.058% at tt). All 108 body
   and head pieces of the ``res_high_po`` resistors in the deck (bias, buffer, OTA and comparator) made
   non-zero noise in the tt run.

Solver and control-block syntax
   ``.option sparse`` is set in the deck, because KLU breaks ``.noise``. The first tt run failed with
   ``Error: RHS ... invalid`` and left files named after the expression: ``<`` and ``>`` in a ``let``
   line are redirections in a control block. The comparisons are now written ``lt``, ``ge`` and ``gt``.

Check of the integral
   A trapezoid sum in Python over the density that the deck writes (``noise_density.txt``) gave the same
   1.699 nA rms as the deck at tt for 256 clocks. Extending the density below 0.1 Hz on its own slope
   (1/f^0.89 in power) to 0.01 Hz would add 8% at 256 clocks and 11% at 1024 clocks.

Results
   ``signoff sim signoff/sugrel.toml noise --corner tt,ss_cold,ff_hot``, schematic with the extracted
   buffer:

   =======  ============  ===============  =============  ================
   corner   256 clk (nA)  256 clk (count)  1024 clk (nA)  1024 clk (count)
   =======  ============  ===============  =============  ================
   tt       1.699         1.087            1.455          3.725
   ss_cold  1.765         1.130            1.512          3.870
   ff_hot   1.578         1.010            1.352          3.462
   =======  ============  ===============  =============  ================

   The density at tt is 562 pA/sqrt(Hz) at 1 Hz, 75 pA/sqrt(Hz) at 100 Hz and at least 10.4 pA/sqrt(Hz)
   near 42 kHz. It is the buffer's flicker noise. At 100 Hz the follower sinks give 34%, the NMOS
   mirrors 49%, the PMOS subtractor 10%, the followers 6% and the trim DAC 1.6%, which was found by
   grouping the per-device densities of the tt run by gate net and size. Halving the figure would take
   about four times the gate area in the sinks and mirrors. No noise limit is given for the channel, so
   the sizes stay.

DAC table for the datasheet
   ``dac_steps`` now also writes the current at every code to ``dac_codes.txt``. The first version
   wrote a single line, because ``wrdata`` follows the length of the plot's scale, which in an operating
   point's plot is one point. ``setscale`` on the code vector before ``wrdata`` gives all 128 rows. The
   printed figures did not change (tt, ss_cold and ff_hot, compared line by line).
