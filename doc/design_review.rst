Design review
=============

The architecture was reviewed before any circuit was drawn, by readers who had only the specification
and the plan and who worked concrete cases through it. A second reading of the plan and the
specification later added two cases (R8 and R9), and a review of the first landing, which read and
simulated the built channel again, added R10 to R16. The review of the signed-off release found six
faults (R22 to R27): the uncaught model fault, two in the model's inputs and three in the buffer's
layout. The plan of the next release (power-down, incremental conversion, the two-element sensor) was
reviewed against the built cells and gave R17 to R21, which guard parts that are not built yet. Each
fault is kept here with the run or test that covers it now, or the part it lands with.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 100 MOhm shunt on each reference pin loses 12.5 nA at irefp and adds 6 nA at irefn. A trim
       that nulls the buffer alone misses that asymmetry, and the zero count reaches -5.7% FS at
       ss_cold against the 4% limit.
     - high
     - The bench's reference sources are 10 GOhm and 1 pF, each returned to its own rail. The trim
       nulls the summing-node current averaged over the two held bit states.
     - ``channel.zero_err_pct`` at every corner (``zero_error``); the averaging test
       ``test_two_state_average_cancels_reference_asymmetry`` in ``tests/test_measure.py``
   * - R2
     - With a 63.5-unit sink a zero offset falls between two codes, leaving a 5-count residual, and the
       typical count error reaches 3.5% FS against 3%.
     - high
     - The sink is 64 units and the typical offset is placed within 0.25 LSB of a code.
     - ``channel.fs_err_pct`` at tt (``count_error_typical``); ``channel.residual_lsb`` printed;
       ``zero_error_typical`` holds the zero count within the 2.2% FS typical budget
   * - R3
     - Fitting the buffer's line against strain charges the elements' own 1/R curve (0.33% FS) to the
       buffer.
     - medium
     - ``buffer_dc`` fits the summing-node current against the measured difference of the two element
       currents.
     - ``buffer_dc.nl_pct``; the ``LineFit`` tests (an exact line gives zero, a known bend its value)
   * - R4
     - At the DC operating point the integrator rails, so a trim inside the closed loop cannot null, and
       the first window carries up to 52 clocks of recovery.
     - medium
     - ``channel`` is a command bench: the trim runs on a DC deck with the summing node held, and the
       transient runs 64 clocks before each window.
     - ``channel`` at every corner, which fails when vint is outside its modulating range as a window
       opens (``window_excursion_mv``)
   * - R5
     - Unequal drain levels in the B path alone give -200 to -550 nA of systematic offset, and the worst
       of 40 seeds passes 80% of the trim range.
     - high
     - Each mirror pair's drains are matched within 0.1 V by cascodes.
     - ``trim_dc.use_pct`` over 40 seeds at 1.4 V, 0 and 70 C (``trim_range_mismatch``);
       ``trim_dc.offset_na`` at each corner (``untrimmed_offset``)
   * - R6
     - The NMOS pair of the OTA keeps only about 0.15 V of V_DS at ss, 0 C, 1.4 V, and the lost gain
       brings back the integrator leak.
     - medium
     - The pair's margin is measured first, and the first stage is folded if the margin is under
       0.1 V at ss_cold. The OTA was drawn folded from the start, because the PMOS threshold is near
       1 V, and its pair keeps 0.36 V or more beyond V_dsat at every corner.
     - ``ota_loop.pair_margin_v`` (``ota_pair_margin``), ``ota_loop.dc_gain_db`` (``ota_gain``) and
       ``ota_loop.pm_deg`` (``integrator_phase_margin``) at every corner
   * - R7
     - A buffer sink short of headroom is only a gain change, which moves the model and the
       transistors alike, so no model figure catches it.
     - medium
     - The planted model fault is an OTA output stage sized for a tenth of its current or swing, so the
       integrator clips near 150 nA and ``model.inl_pct`` moves. The model reads the swing from its own
       OTA deck. The case does not hold for this loop: M5 drawn at W=2 lowers the top of the swing from
       1.38 to 1.26 V at ss_cold while vint peaks near 1.07 V, and when a still smaller M5 does clip,
       the charge that C_INT cannot take waits on the summing node, whose cells are all current
       sources, so no count moves on the transistors or on the model.
     - ``tests/faults/ota_output_tenth.patch`` on ``channel_inl``, not caught, run in every CI run
       since the model bench lost its transistor window (R22); listed in ``signoff/pending`` with the
       transistor runs in the design notes
   * - R8
     - The DAC budget lets a step differ from 15.7 nA by 0.5 LSB, so a 1.5 LSB step at the 63 to 64
       change leaves 11.8 nA (3.9% FS) untrimmed, and one count takes the zero error past 4%. All 127
       units change over at that step, so its sigma is the unit's times 11.3, and no row measured it.
     - high
     - Every upward step is held to 1.2 LSB under mismatch.
     - ``trim_dc.dac_step_max_lsb`` over the 40-seed run (``dac_step_mismatch``) and on nominal devices
       at every corner (``dac_steps.step_max_lsb``), both on the extracted DAC, whose units are drawn in
       common centroid by ``layout/trim_dac.tcl``; ``dac_alone.step_max_lsb`` on the DAC alone at every
       corner (``step_alone`` in ``signoff/trim_dac.toml``)
   * - R9
     - The buffer's gain, nonlinearity and follower margin are binding on the extracted buffer, but the
       only configuration judges the schematic, and the plan draws only the buffer core. Wiring on ina
       and YA that costs phase margin would never reach a row.
     - medium
     - The whole ``fvf_buffer`` is drawn, and a configuration of kind analog holds these three rows on
       its extracted netlist at every corner.
     - ``layout/fvf_buffer.tcl`` draws the whole buffer, and ``signoff/fvf_buffer.toml`` (kind analog)
       checks DRC, LVS and the extraction, with ``buffer_alone.gain`` at every corner and the planted
       fault ``quad_gates_exchanged`` caught by LVS. Every bench of ``signoff/sugrel.toml`` simulates
       the extracted buffer, so ``buffer_gain``, ``buffer_nonlinearity`` and
       ``follower_phase_margin`` are judged on it
   * - R10
     - At the channel transient's 250 ns maximum step the flip-flop's slave changed state between
       captures, about once per 100 clocks at ss_cold, and each such change moved half a clock of
       reference charge. ``clocked_check`` ran at a fixed 0.95 V, not at the bias block's vth, and
       missed it.
     - high
     - The comparator ends in an SR latch of two NAND gates, which holds each decision from one
       regeneration to the next, and the flip-flop is a static master-slave flop of clocked inverters
       at full strength in both the input and the feedback of each stage.
     - ``clocked_check`` at the bias block's vth, with a case 0.30 V below it, at every corner
       (``decisions``, ``bit_delay``); ``channel.bit_late_ns`` at every corner (``bit_timing``); the
       counts with the sparse solver and with KLU at tt, recorded in the design notes
   * - R11
     - The counter's code differed from the ones of v(bit) at its sampling edges in the same window (221
       against 224 at +1%), because every clock edge reached the counter through the bridge's unknown
       band and d_cosim cannot take back a rejected step.
     - high
     - The counter's bridges have one threshold, and reset and start change a quarter period from
       the clock edges. The channel bench counts the ones of v(bit) at the rising edges of clk.
     - ``channel.count_mismatch`` in every window at every corner (``count_agreement``); the
       ``Waveforms`` and ``ChannelBitstream`` tests in ``tests/test_measure.py``
   * - R12
     - vsum is a resistor level and the subtractor's drain a transistor level, so a tt part trimmed at
       27 C and 1.5 V kept +50 nA at 70 C and 1.6 V (zero count 160 against 128) and -23 nA at 0 C and
       1.4 V. The per-corner trim hid it.
     - high
     - A servo in the buffer holds the subtractor's drain at the summing node's level. In the DAC,
       low-voltage cascodes from one self-biased gate level hold the units, their diode, the sink's
       copy and the NMOS sink at one drain level each.
     - ``zero_drift.drift_na`` at every corner (``zero_drift``, nominal devices, with the buffer's and
       the DAC's shifts printed apart) and over 40 seeds at tt (``zero_drift_mismatch``, stretch,
       unmet and listed in ``signoff/pending``)
   * - R13
     - ``startup`` and ``fvf_loop`` loaded vbp with a small stand-in. With the real DAC the DAC current
       reached 0.5 LSB 122 us after the ramp at ss_cold, against the 100 us row, and ``startup`` judged
       settling against its own last value, so a circuit stuck in a wrong state would pass.
     - medium
     - ``startup`` and ``fvf_loop`` load vbp with ``trim_dac``, and a kick in the bias block pulls
       vbp down until a copy of eight DAC units conducts.
     - ``startup.settle_us`` on ina, inb and the summing-node current against an operating point of
       the same circuit, taking each level's last exit from its band wherever it starts and failing
       a final level off it (``startup``); ``tests/test_startup_settle.py``
   * - R14
     - The channel transient took 23 to 27 minutes a corner, and CI took 1787 s on 8 cores before any
       extracted block or model bench was added.
     - medium
     - KLU, and the three windows as three transients in parallel processes, each with 48 clocks of
       recovery before the strain step and 16 more before the window (the worst recovery read 20
       clocks at ss_cold before the buffer's recovery path, and 13 at ff_hot in the CI run of commit
       7662f02). The channel bench is listed first so its runs start first. The model bench has no
       transistor window of its own, since the channel bench runs the model beside its windows. The
       drawn DAC's unit array is 29 columns of 320 um of gate width, so the extracted DAC is 98
       devices against 81 in the former schematic, and its units keep their current and mismatch
       without one device each.
     - ``.ci/run`` prints the time of ``make test`` (1715 s on 8 cores on a clean clone of commit
       fbdcaf0, with the model bench and the counter's flow); the counts with KLU and the sparse
       solver at tt are within one count (design notes)
   * - R15
     - Every leaf schematic was a grid of devices with net labels and no wire, and three were written
       by a script, so no schematic showed its circuit.
     - medium
     - All eight leaf cells are drawn by hand in xschem with wires, repeated units as vector
       instances, and the three schematic writers are gone.
     - netgen matched each redrawn cell against the netlist it replaced (design notes); the
       buffer's drawing is in the README
   * - R16
     - The channel's ideal count had no baseline term, so at a -0.7% baseline the +1% error read
       0.34% FS high.
     - low
     - The ideal count follows the active element's current with its baseline.
     - the known-answer test ``test_ideal_count_follows_the_baseline`` in
       ``tests/test_measure.py``, at baselines of -0.7% and +0.7%
   * - R17
     - In power-down with vhold left on, M1R pulls r to vhold and MFR drives vg into RG (about
       3.5 uA), pa has no sink and MFP drives RFP and RP (about 1.5 uA), and the reference switch's
       cascode stack is not switched. With vhold at 0 V, RG pulls vg to vss and each element carries
       about 30 uA. Either way the channel draws over 5 uA against 100 nA.
     - high
     - vg and pg are pulled to vdd and the ground ends of RG and RP are opened in power-down, and the
       cascode stack is gated from pd.
     - guards the power-down of the next release, which lands with the power-down current rows, run
       with vhold held and at 0 V at every corner; not built yet
   * - R18
     - The front end's restart puts the summing-node current 8 to 12 uA off its level for about 25 us
       at ff_hot (240 pC against the 12 pC that vint's range holds), so a released integrator rails
       and needs 19 or more clocks, and a 100 us wake-up fails every count row at ff_hot. A plain
       short across C_INT starts vint at vsum, 0.47 V above vth at ff_hot.
     - high
     - Incremental conversion: the integrator is held with vint at vth and sum at vsum, both
       references to dump, until the counter opens the window, and the counter holds start off for
       8 clocks after pd falls.
     - guards the wake-up of the next release, which lands with the channel bench's windows started
       from power-down and the front-end settling row at every corner; not built yet
   * - R19
     - The plan sized the transition slip with a tent of height (q_r + q_f)/T, whose peak is half
       that, so 40 fC a pair gives 0.26% FS and not 0.5%. In this loop bit acts half a clock after
       its decision and the bitstream runs in pairs near mid-scale, so the deviation is about
       0.1 (q_r + q_f)/T and 0.5% FS needs about 130 fC a pair.
     - medium
     - The slip's charge was worked out on the built reference switch before it was chosen, and the
       model's sweep was run at 77, 150 and 261 fC a pair.
     - ``model_transition``'s q_rise and q_fall at tt, ss_cold and ff_hot, with and without the
       slip, in the design notes ("Transition charge", "Loop pattern and the size of a slip")
   * - R20
     - With two elements and 400 nA of reference, vint moves by 0.347 V in a bit = 0 clock at +1%,
       twice today's, and its trough passes the channel bench's -0.27 V bound, so a healthy loop
       fails the window check. The irefp cascode keeps only about 99 mV at ss_cold.
     - medium
     - A second C_INT switched in with the mode, or the OTA's range shown at vth ± 0.45 V with the
       bench's bounds scaled by iref T / C_INT; MCP widened.
     - guards the two-element mode of the next release, which lands with its own count row at tt and
       the reference switch's margin at 400 nA at every corner; not built yet
   * - R21
     - The steering pairs are gated by bit and bitb alone, so both currents cannot be sent to dump in
       power-down, and gating added there sits where a skew between bit and bitb makes transition
       charge.
     - low
     - Four gate lines with pd gating and matched delays, with q_rise and q_fall measured with the
       gating in place.
     - guards the power-down of the next release; ``model_transition`` already measures q_rise and
       q_fall of the drive as drawn at every corner, and will measure the gated drive
   * - R22
     - The planted fault meant to move a model figure (the OTA output at a tenth, R7) is not caught,
       and it ran only at a release because its row reran the model bench's transistor window at
       three corners.
     - high
     - The model carries the charge of each change of bit, and the planted slip takes the reference
       switch's bitb from the comparator's decisionb (about 260 fC a pair). The model bench lost its
       transistor window, so every fault on ``channel_inl`` runs in every CI run. The OTA fault stays
       as a listed miss.
     - ``tests/faults/bitb_from_comparator.patch`` on ``channel_inl`` at every corner in every CI
       run; ``make linearity-fault`` (``doc/linearity_fault.csv``) gave the transistors' INL under the
       slip at 1.175% FS beside the model's 1.122% FS; ``make linearity`` on the design as drawn has not
       been run to its end, so the transistors' INL as drawn is not measured; the OTA fault
       listed in ``signoff/pending``
   * - R23
     - The model was fed element currents for exactly 150 mV, while the pins sit about 1.2 mV below
       vhold at tt, so it read up to 3 counts low at +1%.
     - medium
     - The model's DC deck reads ina - vhold and inb - vhold at each strain, and the model's element
       currents use them. The bench fails when they differ from the measured element currents by
       more than 0.5 nA.
     - ``channel.model_diff`` at every corner (``model_agreement``); ``element_error_na`` printed
   * - R24
     - The active element's baseline was set in the channel bench and in the sensor include, and the
       trim read only the include, so a change in one place trimmed at one baseline and counted at
       another. The model was trimmed with equal element currents.
     - medium
     - The baselines are set once in the sensor include, which the trim deck, the window decks and
       ``scripts/sensor.py`` read, and the model is trimmed at the measured zero-strain currents.
     - ``tests/test_sensor.py``, which sets other baselines in one place and finds them in the trim
       deck, every window deck and the model's inputs
   * - R25
     - M1A and M1B, whose V_SG mismatch is the hold offset (100 nA a millivolt), sat 29.8 um apart in
       separate wells, and the replica M1R 22.8 um from M1A, so a process gradient appeared as offset
       and offset drift.
     - medium
     - The five follower wells stand side by side in A B R B A order, all units in one orientation,
       each well with a dummy at either end.
     - gate centroids read from the GDS, all three at one point (design notes, "Layout redrawn");
       LVS in ``signoff/fvf_buffer.toml``
   * - R26
     - The quad's sources shared one 0.3 um metal2 track over about 100 um to the spine, and an RC
       extraction gave ``buffer_alone`` a gain of 0.99751 and an offset of +11.4 nA against 0.99914
       and -0.6 nA with capacitance only.
     - medium
     - Every group sits on a metal2 plate of its body net joined to each body stripe, and meets its
       supply track only at the stripes nearest its centre.
     - an RC extraction outside CI: 0.99915 and -0.68 nA against 0.99914 and -0.60 nA at tt (design
       notes, "Layout redrawn")
   * - R27
     - The buffer took 44,373 um2, of which the MIM capacitors were about 4,640 um2, the rest mostly
       routing channels and the spine.
     - low
     - The poly resistors lie under the capacitors, metal3 is left free there, and channels share
       tracks between their two rows.
     - ``fvf_buffer.area_um2`` in ``signoff/fvf_buffer.toml``, 22,229 um2
