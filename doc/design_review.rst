Design review
=============

The plan was reviewed before design work by reading and arithmetic, and again by a second reading of the plan against the specification (R and S cases). The first converter was then reviewed by reading its netlists, benches and notes and by short runs of its decks (C cases). Each finding below is a failing case, with its severity, the fix, and the test or run that covers it. Figures in the last column of the R, S and C cases come from the CI run of commit 89b7f13, and those of the D cases (the review of the drawn converter) from the CI run of commit 6ba53e3, unless a run is named. A covering test that belongs to a part not built yet says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single-stage int1 must steer its input pair by the whole DAC and bridge current (up to 10 uA a side), so the virtual grounds move 20 to 30 mV, differently in the two DAC states, and mu is off by 2e-3 to 6e-3.
     - blocking
     - int1 is two-stage: a folded-cascode first stage with the lvt pair, a class-AB output stage that carries the C1 current, and Miller capacitors, so the pair sees about Cc/C1 of the node current.
     - The ends and modulator benches print vg_settled_mv, the largest A - B a quarter period after CLK falls, and vg_peak_mv, the peak including the DAC-edge transient (row function_corners and function_typical). Near mu = 0.5 the settled swing is 1.7 to 1.9 mV at tt and slow_cold, within 2 mV, and 2.5 mV at fast_hot. At the range ends it is 2.4 to 4.1 mV, so R1's 2 mV is not held there yet (pending int1_virtual_ground_ends). The peak is about 97 to 143 mV for some 40 ns after each DAC edge (see S3). The model takes int1's large-signal transfer (A - B against the output current into C1, up to 12 uA) at -40, 27 and 85 C at each corner.
   * - R2
     - The readout-error row could not fail: within a corner only the resistors moved with temperature, and a first-order fit removes every constant.
     - major
     - The model takes offset, int1 transfer, switch resistance and DAC edge timing at -40, 27 and 85 C.
     - ``tests/test_model_figures.py``: an offset drift of 50, 0 and 50 uV at -40, 27 and 85 C raises readout_error by the computed residual (about 43 mK as simulated). The model bench (model/blocks.py) takes the bridge, int1's transfer, gain, noise, offset samples and DAC edge charge at -40, 27 and 85 C at each corner. ``make linearity`` (benches/linearity.py, doc/linearity.md) ran once at tt: the transistor and model curvatures differ by 2.4e-5 in mu, about 10 mK on the card, with the cause not found (pending ``model_linearity``).
   * - R3
     - With the SR latch driving the DAC, each edge lands after the comparator's input-dependent resolution time, about 9.5 mK after the fit.
     - major
     - A flip-flop clocked about 20 ns after CLK rises retimes the decision, and its two outputs drive D, DB and BS through equal drivers. A first cut with one flip-flop on each latch output gave D and DB equal in some clocks (doc/notes/comparator_retiming_split.md). The kit's dfxbp_1 first used is now a six-NAND flip-flop of the project's own transistors (doc/notes/comparator_retiming_flip_flop.md).
     - Project row comparator_timing (benches/comparator_timing.sp, slow_cold): the comparator with clkgen's clocks and the bridge's DAC switches as load, inputs of 1, 10 and 300 mV of each sign. The spread of the D crossing is 0.58 ps, against 25 ps, and D rises 366 ps later than it falls for every input, which the complementary DAC cancels to first order (doc/notes/comparator_timing_bench.md). The planted fault circuit_d_from_latch (D from the latch) reads 350.0 ps there. The retiming rows count the clocks where D differs from the latched decision.
   * - R4
     - The decimator sampled BS on the edge that launches it, so slow decisions were counted a clock late.
     - major
     - BS comes from the retiming flip-flop and is sampled on CLK falling. The bitstream measurement samples on CLK falling too.
     - ``tests/test_bitstream.py`` (samples fall half a period after the launching edge). The modulator and ends benches print bs_delay_min_ns and bs_delay_max_ns over the last 400 clocks. The decimator's SDC (flow/constraint.sdc) holds BS to its delay after CLK rising in the modulator runs at slow_cold (29.8 to 29.9 ns) and fast_hot (17.4 ns) of the kit flip-flop, which the CI run of commit 89b7f13 reads as 30.3 to 30.5 ns and 17.6 to 17.7 ns with the project's own flip-flop, and rows decimator_setup_slack and decimator_hold_slack judge the routed decimator against it at the slow and fast corners with a 5 % derate (bench decimator_flow).
   * - R5
     - The first codes after EN held half a window and start-up bits, and an asynchronous EN could cut clock pulses.
     - major
     - EN is synchronised by two flip-flops, a glitch-free clock gate releases the analog clocks, and the decimator holds its filter clear until clock 64 after EN (62 clocks after its own synchronised enable, so that the first READY comes at clock 5064 with bits 64 to 5063) and masks the first, half-window output.
     - The startup bench with EN off and on at an arbitrary CLK phase. Row decimator_bench (benches/decimator.py, Icarus): streams of the loop model at five values of mu, ones and zeros, EN rising at seven CLK phases, READY low until clock 5064 and every code against ``model.sinc2``. Row decimator_reset: no unknown output bit after EN is first low. The planted fault logic_window_short (a window one clock short) fails decimator_bench.
   * - R6
     - Every transistor run sat at mu 0.46 to 0.54 because ngspice drops the xhigh_po coefficient, so the range ends were never simulated.
     - major
     - The converter is split into bridge and readout, and the ends bench drives the readout from the bridge with kit trim resistors that set mu to 0.15 or 0.85.
     - Row function_corners (ends bench) at every corner, with the bench bridge at the card's xhigh_po coefficient (case C6). ``make crossings`` (doc/crossings.md) runs each block's shortest bench at ss, -40 C and 1.98 V, at ff, 85 C and 1.62 V, and with the passives against the transistors. The ends bench is too long for that run.
   * - R7
     - The range arithmetic held Rdac fixed, although it is the same xhigh_po type as Rn.
     - minor
     - mu = 1/2 + 0.7 (1 - Rn/Rp), 0.35 to 0.64 at tt on the card.
     - ``tests/test_model_bridge.py``: 0.347 and 0.639 at -40 and 85 C for a bridge balanced at 20 C with the card coefficients. Rows range_low and range_high (model bench, card reading): 0.338 to 0.633 at tt, 0.354 to 0.654 at slow_cold, 0.349 to 0.629 at fast_hot. The planted fault circuit_rn_width (both Rn drawn 1.14 um wide) fails range_low.
   * - R8
     - An output chopper at the high-impedance outputs is a switched-capacitor load that limits the gain to 60 to 65 dB.
     - minor
     - The output choppers first sat at the folding nodes. To chop the cascodes as well (case S2), both output choppers were moved to the cascode drains, which are high-impedance nodes. The Miller capacitors load those nodes at the chopping frequency, and a scratch transient with the choppers running gave 84 dB of gain against 80 dB held still.
     - Project row int1_chopped_gain (benches/int1_gain.sp, every corner, extracted core): 82.2 dB at tt, 89.8 dB at slow_cold and 70.1 dB at fast_hot against 70 dB. With the chopper held in one phase fast_hot gives 71.8 dB, so the amplifier's own gain sets it there, not the chopper load. The crossing ff, 85 C, 1.62 V reads 68.6 dB and stands in ``signoff/pending`` (int1_chopped_gain_crossing).
   * - R9
     - The quantization line of the noise budget was 2 to 3 times low.
     - minor
     - The line is the rms of (e[n] - 2 e[n-N] + e[n-2N]) / N^2 with N = 2500, 0.31 mK as simulated.
     - ``tests/test_model_figures.py``: the conversion error of the noise-free model equals (e[n] - 2 e[n-N] + e[n-2N]) / N^2 exactly, and the model matches the ideal loop within 20 %. The loop's own quantization error has an rms of 0.25 to 0.33, not 0.5, so the noise-free model gives 0.185 mK at 27 C, and the test against the budget's 0.319 mK is kept as an expected failure (pending ``model_quantization_line``, doc/notes/model_quantization_line.md).
   * - R10
     - A 50 uV residual offset alone uses up the 50 mK/V supply-sensitivity stretch row as simulated.
     - minor
     - The design target for the residual offset is 20 uV. The binding row stays at 50 uV.
     - The offset bench (30 mismatch samples). The model's supply_sensitivity (stretch row) takes the worst of its offset samples: it reads about 475 mK/V as simulated and 126 mK/V on the card at tt, set not by the offset but by the voltage coefficient of the xhigh_po bodies in Rn and Rdac (doc/notes/model_supply_sensitivity.md).
   * - S1
     - The model took int1's residual offset from runs without mismatch, where a fully differential amplifier reads about zero, so the largest line of the readout-error budget vanished. A die with 50, 0 and 50 uV at the three temperatures leaves 25 uV after the fit, 43 mK as simulated.
     - major
     - The model must take each fixed-seed mismatch sample's offset at -40, 27 and 85 C, with the same devices at each temperature, and report the worst readout error and supply sensitivity.
     - The model bench draws three fixed-seed mismatch samples with the kit's mismatch switch, runs each at -40, 27 and 85 C in one ngspice session (the same devices), adds the pin current times the bridge impedance as the offset bench does, and reports the worst readout error and supply sensitivity over the samples. The worst sample reads 35.5 uV at fast_hot and 85 C.
   * - S2
     - A chopper at the folding nodes leaves the NMOS current sinks of the output branches unchopped. 2 mV of threshold mismatch in 50 uS sinks over an input gm of 100 uS is 1 mV of offset, and their 1/f noise stays in band.
     - major
     - Both output choppers of int1_core sit at the cascode drains, so the PMOS sources, the NMOS sinks and both cascode pairs are inside the chopped path. With the first fix (a second chopper at the NMOS cascode sources) the PMOS cascodes stayed outside it, and the worst of 30 samples was 283 uV. After the move it is 15.7 uV at tt.
     - Row offset (offset bench, 30 mismatch samples at tt, choppers running).
   * - S3
     - The model's static transfer of int1 misses the transient after each DAC edge. Unequal settling of rising and falling edges at mu = 0.35 gives about 16 mK.
     - major
     - The net charge error of rising and falling DAC edges is measured in an int1 transient with the bridge at several mu and each temperature, and added to the model as a per-transition error.
     - The model bench measures the net charge of a rising plus a falling D edge on C1 at mu = 0.25, 0.5 and 0.75 and at -40, 27 and 85 C (int1 with C1 and a bench bridge, D patterns of equal duty and different edge counts), and the loop model adds it at every edge. Near mu = 1/2 the number of edges in a conversion window swings, so the charge sets the resolution at the balance temperature: 5.09 mK as simulated at slow_cold with about 1 fC a pair (pending ``sorbit:spec:resolution``, doc/notes/model_edge_charge_tones.md). The ends and modulator benches print vg_peak_mv and vg_settled_mv.
   * - S4
     - The CLK duty cycle had no tolerance. With 51 %, a raw offset of 5 mV leaves 100 uV.
     - major
     - The chopping frequency stays at the sampling frequency, so the phases follow the halves of CLK. The port table sets a CLK duty cycle of 50 +- 0.3 %, which a flip-flop divider meets. The offset bench leaks up to 95 uV of residual per 1 % of duty error over 10 samples, from a raw offset of up to 4.7 mV.
     - Project row offset_duty: the offset bench with 30 mismatch samples at duty cycles of 49.7 and 50.3 %. The model takes its offset samples at 50 % duty only, and is not run at the two limits (pending ``model_offset_duty``).
   * - C1
     - With ``chgtol=1e-13 xmu=0.45`` and the default trtol, a long implicit step held the StrongARM and the retiming flip-flop's master latch near their balance points: decisions came up to 77 ns after CLK, the flip-flop missed captures, and every change of tolerance changed the bitstream from the fourth bit.
     - blocking
     - The converter decks use ``chgtol=5e-16 trtol=1 xmu=0.45`` with KLU, chosen by convergence. With the kit's dfxbp_1 they needed trtol 0.5: with trtol 2 a 0.45 ns step across the start of CLKR flipped its slave latch before its clock moved, and with trtol 1 the same flip left a 1.4 ns glitch on D in about one clock of a hundred at fast_hot. The comparator's own flip-flop, whose output latch is held by weak 1 um PMOS devices, resolves every decision at trtol 1 (doc/notes/converter_options.md). The bitstream post script counts retiming misses and D glitches (dac_glitches) and prints the latest latched decision after CLK (decision_ns).
     - ``make convergence`` (doc/convergence.md): modulator runs at tt, -40 C and at fast_hot against the same decks with halved tolerances, run with signoff's ngspice start-up file. Both points converged on the final circuit: D edges within 6 ps, the first 30 bits and the sinc2 averages equal. Project rows retiming, retiming_temperatures and retiming_ends hold zero misses in every modulator and ends run.
   * - C2
     - A sign-off run cost about 148 CPU minutes, and options that resolve every decision cost about twice as much a run. The CI runs of commits a3aaee3 and 2340d23 took 94 and 119 minutes, at the edge of CI's 120.
     - major
     - The replica bridges are solved at the operating point after the run instead of through the transient (19 %), the warm-up is 25 clocks instead of 60 (8 %), and KLU is used. Seven clock edges a period take 86 % of the time points, and device bypass and a longer maximum step both glitched D, so the cut came from the circuit: clkgen of 64 of the project's own transistors in place of 134 in kit cells, and the comparator's own flip-flop, which allows trtol 1. The model's DAC edge deck starts settled (doc/notes/converter_cpu_time.md, doc/notes/model_blocks_decks.md).
     - ``.ci/run`` prints the CPU and wall-clock time of every sign-off run and its five longest simulations: 102.6 CPU minutes and 19.5 minutes on 8 cores, against 300 and 60. A converter run took 5.9 to 7.6 CPU minutes and the model bench 136 to 146 CPU seconds a corner.
   * - C3
     - The offset bench reported A - B under resistive feedback, so a DC current that the input chopper injects into the virtual grounds, which the converter integrates on C1, was not seen. Its source impedance was 42 kohm and its chopper phases were ideal pulses.
     - minor
     - The bench measures the average current into int1's input pins through zero-volt probes and adds it, times the bridge impedance, to A - B, with the bridge's own impedance and clkgen's phases. On the first drawn core the PH2 track ran beside GP (3.1 fF against 0.3 fF to GN), and the input chopper turned that coupling into 2.26 nA of DC input current, about 320 uV in every sample. The layout script now keeps the chopper phases' tracks away from the chopper inputs (doc/notes/int1_core_clock_coupling.md).
     - Rows offset and offset_duty (30 mismatch samples at tt, extracted core), and the unit tests of the conversion with a known current (tests/test_offset.py). The row offset is locked at every corner, but the sign-off draws its samples at tt only, so the other corners stand in ``signoff/pending`` (offset_every_corner).
   * - C4
     - The int1 and int2 block benches took IREF from an ideal 2 uA sink, while the bias cell gives 1.395 uA at slow_cold and 2.73 uA at fast_hot.
     - major
     - int1_loop, int2_loop and offset take IREF from the bias cell at each corner.
     - Rows phase_margin_dm, phase_margin_cm and int2_phase_margin_cm at every corner.
   * - C5
     - With EN low, int1's CMFB reference divider drew 1.66 uA, and the kit-cell clkgen left PH2 high and its gated inverted clock stale while CLK was low. The 19 uA of the first converter was taken at an operating point.
     - minor
     - int1_core gained ENA and ENAB: a switch opens the divider, IREF is pulled to VDD, VBN to VSS, and the output-stage gates to their off rails. clkgen takes every analog clock to a defined state with EN low.
     - Project row enable_off_current: the supply current from a transient at least 3 clocks after EN falls, at every corner.
   * - C6
     - ngspice drops the xhigh_po body coefficient, so at 85 C the ends bench's Rdac and trims read about 15 % high and int1 carried 9.8 uA instead of about 11.3 uA at fast_hot and mu = 0.85.
     - minor
     - The ends bench's bridge scales every xhigh_po length by the card's factor at the run temperature, and sizes its trims for the bridge ratio that follows, so the readout carries the card's currents at every corner without more converter runs.
     - Rows function_corners and retiming_ends (ends bench at every corner), which print vg_peak_mv and vg_settled_mv.
   * - D1
     - int1's PMOS cascodes sat in triode at fast_hot (MPC1: Vds 0.149 V against Vdsat 0.155 V), because the folding sources ran in strong inversion and a strong-inversion diode set VCP. The first-stage gain fell from 64.2 to 46.6 dB and the chopped gain to 70.1 dB.
     - blocking
     - The folding sources and every IREF mirror at four times the width (weak inversion), the cascodes at 24/1, and VCP from a diode at the cascodes' current density offset from VDD by a high_po resistor that carries the VBN mirror's PTAT current, so the folding sources keep about twice their Vdsat. The NMOS cascodes at 4/1 (doc/notes/int1_headroom_redesign.md).
     - Project row int1_headroom (headroom bench: the smallest Vds - Vdsat of the folding, cascode and reference devices, on the extracted core, at least 60 mV at every corner; ``make crossings`` runs it at the crossing corners): 101.6, 82.4 and 89.4 mV at tt, slow_cold and fast_hot. Project row int1_chopped_gain, now at least 80 dB: 97.8, 98.1 and 95.7 dB, and 93.6 to 99.3 dB at the crossing corners, where the smallest saturation margin is 83.9 mV (doc/crossings.md).
   * - D2
     - The CMFB sense resistors (about 270 kohm) loaded each output with 3.7 uS against 1.5 uS of the output devices at fast_hot, so the output stage gave 19 to 25 dB.
     - major
     - xhigh_po sense resistors of about 17 Mohm, one serpentine each (1/14 of the output devices' conductance at slow_cold, 1/19 at tt) with 0.1 pF MIM bypass capacitors, bottom plate on the output. A 4 kohm link resistor between the sense node and the CMFB pair's gate carries the common-mode loop's probe, because a current across an R||C sense is not a series voltage.
     - Rows phase_margin_cm and phase_margin_dm on the extracted core (int1_loop bench): 81.8, 78.9 and 80.1 deg common mode, 79.6, 68.2 and 75.2 deg differential, and project row int1_chopped_gain.
   * - D3
     - Each NRZ DAC edge stepped the current into a virtual ground faster than int1 could follow, and the class-AB stage made the resulting charge depend on the signal (3.6 to 17.7 fC a pair at fast_hot).
     - blocking
     - Each Rdac in two halves with 2 pF of MIM from the midpoint to VSS (about 100 ns at tt), in the converter's bridge and in the bench bridge that the ends bench and the model's edge deck use (doc/notes/dac_edge_shaping.md).
     - The model's edge deck prints the largest edge charge a pair over mu and temperature (project row edge_charge, at most 0.3 fC): 0.88, 1.46 and 1.05 fC, open in ``signoff/pending``, mostly from the layout's couplings. The ends and modulator benches print vg_peak_mv (25 to 41 mV, from 97 to 143 mV), and rows resolution and readout_error judge the model: 1.76 mK and 5.4 mK worst as simulated, 0.34 and 1.83 mK on the card.
   * - D4
     - The residual offset at 85 C came from the unchopped output stage over the collapsed first-stage gain (127.7 uV worst at fast_hot), and two slow_cold samples stopped at the offset bench's bias check.
     - major
     - D1's gain, the input pair at 40/2, the CMFB sources at a larger share and a CMFB tail at twice the current (the CMFB ran out of range at slow_cold for some samples, which stopped them at the bench's bias check), the output devices and the class-AB pair at four times their area (their mismatch reaches the input through the output chopper's switched capacitance), and a layout script that keeps mirror pairs of nets in mirror-symmetric surroundings (doc/notes/int1_offset_residual.md).
     - Locked rows offset and offset_duty at tt and project rows offset_corners and offset_duty_corners at slow_cold and fast_hot, 30 mismatch samples each on the extracted core: offset 17.6, 30.6 and 24.2 uV, offset_duty 26.3, 45.2 and 28.2 uV, every sample biased. The goal of 25 uV is not met at every corner (pending offset_margin and offset_duty_margin).
   * - D5
     - The model treated every 1/f term of int1 as chopped, while the class-AB and output stage sit after the output choppers (19.3 nV/rtHz at 10 Hz at fast_hot).
     - minor
     - The model sorts int1's devices by their nets and keeps the 1/f term of every device after the output choppers (doc/notes/int1_noise.md).
     - tests/test_blocks.py: a device after the choppers keeps its 1/f term and one before them loses it; row resolution on the model bench.
