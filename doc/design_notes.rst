Design notes
============

These notes keep each design failure met while the first cut of the channel was built, with its cause
and the fix. Every figure here comes from the schematic with estimated wire loads, run with
``signoff sim signoff/sugrel.toml BENCH --corner CORNER --samples 0`` unless a note says otherwise.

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

Slow start of the DAC reference
   With the real DAC on vbp, the 1 uA of MN2 alone slews the gates of all the DAC's PMOS devices
   (several hundred pF), and the summing-node current reached 0.5 LSB of its operating point only
   124 us after the ramp (``startup``, ss_cold, the DAC and bias block before this change). A start-up
   kick in the bias block now pulls vbp down with tens of uA (MK) until a copy of eight DAC units (MKR)
   carries more than a sink from ibias (MKS), about half of the copy's final current. Once started,
   the branch draws the 65 nA of MKS, and the inverter between them (MKIP, MKIN) none. ``startup``
   now settles in 37.9, 37.1 and 27.8 us at tt, ss_cold and ff_hot, with every final level within
   0.6 nA and 2 uV of its operating point.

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

   The DAC's changes below were then drawn into the schematic, and its netlist was compared once more
   against a hand-written netlist of the intended circuit (circuits match, with 3 symmetries from the
   four cascoded sink units). The generators of the bias and DAC schematics are gone.

DAC current drifting against its diode
   The summing node sits 0.35 V below VDD, so the DAC units worked at a V_SD of 0.35 V while their
   diode and the sink's PMOS copy sat at their own V_SG, and the sink's NMOS diode at its V_GS. With
   the code held at 64 and the trim made at 27 C and 1.5 V, the DAC's current moved by +9.2 nA at 0 C
   and 1.4 V and by -5.4 nA at 70 C and 1.6 V (``dac_steps`` drift figures, tt; +7.5 and -5.8 nA at
   ss_cold, +9.8 and -4.9 nA at ff_hot). Only the difference between the source half and the sink
   half matters at code 64, so both halves now see the units' conditions:

   * The diode (MR) and the sink's copy (MC) each pass through a replica of a closed steering switch
     (MOR, MOC, at the groups' current density) and a cascode (MF, MFC) whose gate g sits one V_SG
     under lv. lv is VDD less four segments of RS (RL1 to RL4) at a quarter of the current, a copy of
     vsum, and MFR matches MFC's current density, so x and yc sit at vsum.
   * The NMOS sink (MS) and its diode (MND) are cascoded from vcn (MSC, MNC), so both drains sit at
     one level.
   * MR is now 16 x W=161.4, so the unit carries 15.7 nA with the bias block's own 1 uA.

   The cascodes on g are low-threshold devices. With standard PMOS cascodes the first cut left g at
   0.11 V at tt, 0 C and 1.4 V (operating point of the DAC and bias block), and lower at ss. The drift figures are now +1.14 and -1.24 nA at tt,
   +0.22 and -1.22 nA at ss_cold and +1.51 and -1.22 nA at ff_hot (``dac_steps``). The untrimmed
   offset of the front end at code 64 reads 0.09 nA at tt (``trim_dc``), and the steps are unchanged.

Switch drop at ss_cold
   Without the switch replicas the drift read -2.07 nA at 0 C and 1.4 V on the ss process with high
   resistors (``dac_steps``, ss_cold). The steering switches have their gate at 0 V and their source
   near 1 V there, so they work near threshold. An operating point on that process showed a drop of
   35 mV at 0 C and 1.4 V against 5 mV at 27 C and 1.5 V. MOR and MOC give the diode and its copy the
   same drop.

DAC reference stuck at start-up
   The first cut of the cascoded reference had a second state with no current: g rose to VDD, MFC
   was off, nref and the copy into lv stayed at zero, and vbp fell below its level, so the summing
   node carried -10.5 uA at the end of ``startup`` (tt). Two W=0.5, L=20 devices in series from g to
   ground (ML1, ML2), gated by vcn, now leak 20 nA from g. That current also flows through RL, so
   MBS is 12% narrower than MND, which is set for the least drift at code 64.

DAC reference oscillating
   The next cut oscillated with a period of about 40 us, lv swinging between 0.5 and 1.3 V
   (``startup``, tt). From nref to lv the gain is about 10 (RL against MBS's transconductance), and the
   capacitance at yc turns the swing of lv into a current into nref. In an AC run at tt with the
   loop opened at MBS's gate (a diagnostic deck, not kept), the loop gain reached 2.2 at 1 MHz. A 5 pF
   capacitor from g to VDD (CG) takes its peak to 0.08 in the same run, and ``startup`` settles at
   every corner.

Start-up judged against the operating point
   ``startup`` now runs an operating point of the same circuit first, and judges ina, inb (0.1 mV)
   and the summing-node current (7.85 nA) against it. A level still outside its band at the end of
   the run settles at the end, 150 us, which fails the row. With the default tolerances the
   transient's summing-node current stayed 3 to 7 nA from the operating point, because it is the
   difference of two 1 uA halves. The bench runs at reltol 1e-5, where it lands within 0.6 nA.

Device length past the models
   The reference switch's cascode bias sink was drawn as one W=0.42, L=40 device. The kit's models
   that the sign-off uses end at L=20, and ngspice stopped with "could not find a valid modelname".
   Two W=0.42, L=20 devices in series then failed at ss, where that bin gives a negative pclm and
   ngspice stops in its parameter check. The sink is now two W=0.5, L=20 devices in series.

DAC bias level at ss_cold
   A W=4, L=2 diode for the DAC's 1 uA reference left vbp at 0.237 V at ss_cold, and the bias block's
   sink under it only 0.11 V of margin. The diode is now sixteen W=153.85, L=8 devices, as long as the
   units, so the unit current follows the diode. vbp is now 0.485 V at ss_cold (operating point of
   the bias block with the DAC).

Trim residual at tt above 0.25 LSB
   With the DAC's sink diode 3% wide, the untrimmed offset at tt was 4.7 nA (``trim_dc.offset_na``),
   and the trimmed residual at code 64 was 0.30 LSB (``buffer_dc.residual_lsb``), over the 0.25 LSB
   that the typical budget allows. The diode is now 2.75% wide (W=4.11 against 4), which moves the
   sink by about 5.6 nA, and the offset reads -0.9 nA at tt, or -0.06 LSB after trim.

Clocked cells
-------------

Latch undecided in simulation
   A fast latch (small tail, small loads) regenerated faster than the transient's 20 ns step could
   follow, and it stayed at its balance point and decided at random. The latch tail is now 1 uA from
   vbn with 200 fF loads, so the regeneration time constant is several ns. ``clocked_check`` gives no
   wrong decision at any corner.

Flip-flop state overwritten at the clock edge
   With keepers as strong as the forward inverters, the slave's old state overwrote the master while
   both transmission gates conducted for an inverter delay. The keepers are now L=1, and the
   transmission gates run on delayed clock phases.

Benches and tools
-----------------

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
