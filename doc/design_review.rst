Design review
=============

The Virel architecture was reviewed against the Virel specification before design work, and again later. Each finding below was worked by hand from the kit's model cards or read from the architecture, then entered here with the test or run that now covers it. Where that test is not built yet, the part that will carry it is named, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Each comparison carries the noise of the sense loads, the two units and the preamplifier over about 40 MHz (0.07 to 0.10% of unit current at ff_hot). A noiseless transient cannot see it, yet 12 to 37% of arrays would then hold an entry over 0.5%.
     - serious
     - Source degeneration in every unit, and each bit decided by the majority of nine comparisons in production (``cal_votes`` high).
     - The ``decision_noise`` bench prints the noise per comparison as a .noise estimate, held by the project's own row at 0.07%. It reads 0.059% at ss_cold, 0.079% at tt and 0.104% at ff_hot on the extracted array, so the row stands in ``signoff/pending``. The logic bench checks a nine-vote trim with four wrong votes in every bit. The nine-vote trim on transistors is the make target ``calibration-nine``, run once at tt on two samples (entry error 0.460% and 0.392%, every code used, schematic). The ``model`` bench measures the same noise by .noise at each corner and sample and draws each modelled comparison with it, with one vote and with nine.
   * - R2
     - The noise budget used textbook channel noise and flicker exponent. With the kit's nfet_01v8 (tnoimod 1, exponent 0.84) and no degeneration the output reaches 37 uV at tt against 30 uV.
     - serious
     - A 17 kOhm res_high_po source resistor under M1 (gm·Rs about 3.5) and a ``vbn`` filter with R·C² of about 8e-15.
     - The ``noise`` row at every corner in CI.
   * - R3
     - The load resistor noise was taken at the smallest load. R_L is largest at 85 C with high resistors, where the first budget gave 32 uV.
     - serious
     - The budget is worked at that crossing.
     - ``make crossings`` runs the ``noise`` bench at 85 C with high resistors, with tt devices at 1.80 V and ff devices at 1.89 V (24.3 uV both, schematic).
   * - R4
     - The headroom row read Vdsat from the array's own devices, which an extracted netlist renumbers, so the row would fail once the layout lands.
     - serious
     - Vds from node voltages, Vdsat from replica devices placed in the bench at the worst unit's voltages and current.
     - The ``headroom`` row at ss_cold.
   * - R5
     - With 0.45% units the untrimmed INL is about 0.02 LSB, so a model that returns zero or the negated INL still passes 0.1 LSB.
     - serious
     - A stressed case with ``mismatch_factor`` raised twentyfold beside the nominal sample.
     - The ``inl`` bench and the planted model fault, which come with the model (pending).
   * - R6
     - With vddd at 1.89 V and vdda at 1.71 V the switch margin at tt is -0.06 V.
     - minor
     - One rail on two pins, within 20 mV of each other.
     - ``make crossings`` runs the ``headroom`` bench at ss_cold with ``vddd`` 20 mV above ``vdda`` (84.9 mV, schematic).
   * - R7
     - The sequencer clocked at 100 MHz all the time adds about 0.5 mW that co-simulation does not show.
     - minor
     - The sequencer gates its own clock while idle. Its power is to come from the flow's power report.
     - The ``flow`` bench (pending).
   * - R8
     - A reset during shift-out drops ``cal_busy`` and ``table_valid`` as the last bit does, so the front end could commit a mixed table.
     - minor
     - A one-cycle ``table_done`` after the last table bit, which reset never raises.
     - The ``logic`` bench resets the sequencer at bit 50 of the shift-out and checks that ``table_done`` stays low.
   * - R9
     - The switch margin at ss rested on a 0.90 V switch threshold, where the kit gives 0.75 to 0.81 V.
     - minor
     - The headroom table is corrected, 50 mV is booked for switch threshold mismatch, and SP and SN are sized on the headroom bench.
     - The ``headroom`` row at ss_cold.
   * - R10
     - With units near 0.2% sigma and a 0.75% trim step, a stuck ``cmp_out`` gives all-equal codes, so every entry equals its unit's own error and passes 0.5% in about two thirds of samples. A working loop mostly ends in codes 2 to 5, so the ±2.6% trim range is never shown on transistors.
     - serious
     - The calibration bench gives sixteen units known errors through bench current sources at their sources, two in the middle of each code, sized from runs of the same sample (see R12), and a row of the project's own requires all eight codes in the table.
     - The ``trim_codes`` row beside ``trim_error``, at every corner and on both samples.
   * - R11
     - Settling and unit sigma are required on the extracted array, but only a schematic configuration exists. An array that put 0.30 pF on each output would settle in 5.2 ns at ss and still pass on the schematic.
     - serious
     - The unit array is drawn in common centroid by ``layout/unit_array.py`` and gets a configuration of kind analog (``signoff/virel_array.toml``) with DRC, LVS, a ``unit_sigma`` row and three capacitance rows on the array alone. The models configuration gives the array its layout key, so every bench simulates the extracted array.
     - DRC, LVS and the array's rows in ``signoff/virel_array.toml``, and every row of ``signoff/virel.toml`` on the extracted array. The planted layout fault (unit 5's SC drain drawn onto ``outp``) is caught by LVS.
   * - R12
     - The sixteen stressed units reached ±2.7% while the reference unit and the comparator offset move the trim range by about 0.48% (one sigma), so about 38% of samples would miss 0.5% with a correct circuit.
     - serious
     - Each stressed unit's current is sized in the same run: static windows at the start of the transient measure the sense-path thresholds, the preamplifier scale and each unit's response to a source current, a search with the real latch finds the comparator offset, and each unit is then placed in the middle of its code.
     - ``trim_error`` and ``trim_codes`` at three corners on two samples, and ``make calibration-seeds`` (four more seeds at tt, eight samples, 0.31 to 0.40%, every code used, extracted array).
   * - R13
     - With 0.255% units and 21 uV of output noise the model gives about 79.7 dB with the trimmed table and 79.8 dB without it, so a dead trim passes the ``sndr`` row and even its stretch row.
     - serious
     - The model also runs a stressed array (units 0 to 7 at +2.5% and 8 to 15 at -2.5% of the measured range centre), and ``sndr_db`` is the worse of the two arrays.
     - The ``model`` bench prints both arrays with the nine-vote table, the one-vote table, no table and the table reversed. In CI the stressed array gave 78.6 to 81.0 dB trimmed, 66.2 to 67.0 dB without the table and 59.9 to 60.7 dB reversed. The planted fault ``outp_load_width`` moves the model's INL agreement.
   * - R14
     - A twentyfold mismatch gives a best-fit INL near 0.15 LSB, so a model that returns half the INL passes ``inl_agreement`` in most seeds.
     - serious
     - The stressed INL case puts units 0 to 15 at +5% and 16 to 31 at -5% through bench current sources sized from a DC run (about 0.41 LSB).
     - The ``inl`` bench prints the transistor INL of both cases beside each difference. The stressed case read 0.413 LSB at every corner in CI, and a source gain outside 0.5 to 1 or a stressed unit more than 0.1% from its target fails the run.
   * - R15
     - With ff devices, 1.71 V, 85 C and high resistors the switches were in triode at full scale (-27 mV), so every on cell's ``com`` hung on ``outp`` and settling took 5.25 ns against 5 ns.
     - serious
     - SP, SN and SC narrowed to W 2, L 0.18 and the cascode M2 shortened to L 0.18, which keeps the switches saturated there. The vbc diode was lengthened so that M1 and M2 share the room left at ss_cold.
     - The corner ``hot_low_supply_ff`` is part of ``signoff/virel.toml``, where the project's row ``settling_crossing`` and the locked settling, noise and function rows hold on the extracted array. The ``headroom`` row at ss_cold keeps the cost in view.
   * - R16
     - A calibration run took 11 to 14 CPU-minutes on one machine and 22 to 24 on another, so CI left no room for the extracted array on a two-core machine.
     - serious
     - The step limit went from 1 to 5 ns and the walk moved into the table shift-out. A leaner driver was tried and dropped (see the design notes).
     - The README gives the measured CPU times: 9.2 to 10.3 CPU-minutes a calibration run by hand, and 134.6 for the whole CI with the model, the INL bench and the flow added. The calibration run at ss_cold and the whole CI are over budget and stand in ``signoff/pending``.
   * - R17
     - The drawn array had a dynamic error proportional to the number of units that switch, 0.0019 LSB a switching unit in the function stream at tt on the extracted array, because each cell's ``com`` ran beside the next cell's ``gn`` line (0.58 fF). Under DWA the count is an even function of the signal, so the loop gives about 56 dB at -6 dBFS, and no row saw it.
     - serious
     - The gate lines of each switch cell run between grounded shields, so no gate line of another unit reaches a cell's ``com`` or ``mid``. The driver's slave latch is written from two inverters that drive nothing else, which removed a 3.6 ps skew between the two directions of a switch, the residue of 0.00018 LSB on the schematic.
     - The project's rows ``gate_coupling`` (array configuration), ``transition_error`` (the ``model`` bench's pattern transient at every corner and sample) and ``stream_transition`` (the ``function`` bench's stream at its four corners). The ``model`` bench adds the measured term to every output sample, and ``sndr`` is taken with it.
   * - R18
     - With ``vddd`` 20 mV above ``vdda`` at hot_low_supply_ff, the switches kept 6.6 mV of margin at full scale on nominal devices, against the 50 mV booked for their threshold mismatch.
     - serious
     - The switch gates are pulled up from ``vdda`` through a gate level in each driver that falls with the switch threshold (three LVT diodes on a res_high_po), Rs is 10% shorter and the ``vbc`` diode follows M2. It is a fixed network, so it has no stability or start-up case.
     - The project's row ``headroom_crossing``: the ``headroom`` bench at hot_low_supply_ff with ``vddd_offset`` 0.02 on three mismatch samples, at least 50 mV. The locked ``headroom`` row at ss_cold keeps the cost in view.
   * - R19
     - Each unit's Rs path ran through wire whose resistance depended on the position, 40 to 78 Ohm, a monotonic profile of about 0.2% of unit current that the trim cannot remove, and the capacitance-only extraction could not see it.
     - moderate
     - The crossing tracks below the array are ordered and sized so that every unit's Rs path carries the same wire resistance at the kit's sheet resistances.
     - The array configuration extracts with resistance (``parasitics = "rc"``), and the project's row ``unit_profile`` holds the largest systematic deviation of a unit from the mean at 0.05% on a DC sweep without mismatch.
   * - R20
     - A pattern compared against a static code measures the halves' mismatch as well as the switching term, about 0.00022 LSB sigma, and a one-sided limit passes a negative term.
     - serious
     - Two patterns of the same static content (the halves swapped every cycle and every fourth cycle) and a two-sided bound.
     - ``transition_error`` from -0.0002 to 0.0002 LSB. The tests of the measurement include a mismatch that the two-pattern method rejects and a static comparison would not.
   * - R21
     - A neighbour's kick lands on the output that the neighbour steers, so its sign follows the edge and the neighbour's state, an odd term that a tone near 0.35 of the band hides and a pattern in which every unit switches cannot see.
     - serious
     - The coupling is removed at its cause, the stream is fitted as a row, and the model takes the worse of two tones. The model carries no separate neighbour term, because the coupling left (0.0058 fF) is a hundredth of the 0.58 fF that gave 0.0019 LSB.
     - ``gate_coupling``, ``stream_transition``, and ``sndr`` as the worst of both arrays at bins 1433 and 409.
   * - R22
     - The pattern transient runs in all twelve ``model`` runs while CI was already over its CPU budget.
     - serious
     - The transient is one warm-up cycle and twelve pattern cycles with a 1 ns step limit, and the model bench prints its CPU time.
     - The README gives the CPU time of the transient and of the whole CI, and ``ci_cpu_time`` stands in ``signoff/pending`` while it is over budget.
   * - R23
     - A printed fit of the function stream gates nothing.
     - moderate
     - The fitted term is a row of the project's own.
     - ``stream_transition`` at tt, ss_cold, ff_hot and hot_low_supply_ff.
   * - R24
     - On sixteen mismatch draws at tt the switching term ran from -0.000246 to +0.000144 LSB (sigma 0.000127), and one draw missed the 0.0002 bound. Removing the mismatch of the 66 output switches alone took CI's tt sample 2 from 0.000221 to 0.000020 LSB: each unit turns onto its switch of higher threshold late and off it early, and the array's term is the mean of 32 random terms.
     - serious
     - Not met yet. A series source of 10 mV in every ``gp`` line showed that the term is the charge of ``com`` (about 18 fF), whose level differs between the two states of a unit by 0.86 of the pair's threshold difference and passes through the switch that turns on in either direction. The slope at the crossing does not enter (pull-downs twice as strong left the sensitivity at 3.88e-5 against 3.85e-5 LSB a mV). A larger pair lowers the spread, but SP and M2 share about 110 mV at the hot, low-supply crossing, and W 2, L 1, drawn and extracted, gave 4.17 ns of settling at ss_cold and 8.59 ns at the crossing. The drivers' falling-edge devices add a term of the same size, and larger pull-downs cost settling at ss_cold or at the crossing. The switches and drivers are unchanged, and the remedies left are room at the crossing and less capacitance on ``com`` (design notes, Switch pair and gate drive for the mismatch term). The spread stands in ``signoff/pending`` as ``switching_term_spread``.
     - ``transition_error`` on every CI sample, and ``make dynamic-seeds``, which runs the ``model`` bench on sixteen draws of seed 7 at tt and at ss_cold and prints the range and sigma of the term with the 95% upper bound of the sigma and the worst ``sndr``. The README records it before and after the change.
   * - R25
     - CI took 35 to 36.5 minutes against the 30 it aims at. The array configuration ran before the macro's and spent about 12 minutes on a 32-point DC sweep of the resistive extraction for ``unit_profile``.
     - serious
     - ``make test`` runs both configurations at once, and ``unit_profile`` reads every unit's current at one operating point, across the first Rs segment of each unit, which is the same device in every unit (29 CPU-s at tt against about 12 CPU-minutes, 0.0168% against the sweep's 0.0167%). The row now runs at all three corners. CI still took 34.8 minutes and 247.2 CPU-minutes in the run of commit 042829a, half of it the six calibration runs, so ``ci_cpu_time`` stays in ``signoff/pending``.
     - The README's ledger of CI runs, with the wall and CPU time that ``.ci/run`` prints.
   * - R26
     - Each driver's gate level was a resistor into three LVT diodes, whose current grows as thresholds fall: the 33 networks drew 0.35 mW at tt and 3.05 mW at ff_hot, where the macro drew 4.52 mW.
     - moderate
     - Each driver's level is a res_high_po carrying a copy of one shared bias branch's current, four stacked LVT diodes fed through a weak-inversion PMOS copy of a 2 uA mirror output, so the drop still follows the threshold while the current is capped. A cascode under each driver's sink keeps its edges off the shared lines. The branch has no loop and is started by the bias mirror.
     - The ``function`` bench prints supply power at every corner, and the project's row ``power_corners`` holds it at 3.0 mW, 1.5 times the tt figure of the first gate levels (2.83 mW at ff_hot against 1.93 mW at tt in ``signoff sim``, nominal devices).
   * - R27
     - The datasheet's spectrum showed the best sample (tt sample 1, 79.1 dB) while the row's worst was 72.65 dB at ss_cold.
     - moderate
     - The spectrum plot draws the corner and sample that set the ``sndr`` row in the run and names them.
     - ``make plots`` after the CI run.
   * - R28
     - The period averages of the function stream left 0.0018 LSB rms at tt and 0.0035 at the hot, low-supply crossing that code, linear ISI and the switch count did not explain, and the fit of the switching term on 64 samples had a standard error of 0.00005 to 0.00013 LSB.
     - moderate
     - The cause is named: the switching term changes with the output level that a unit switches from (-7.8e-5 LSB a switching unit for each LSB above mid-scale at tt), because the switch whose drain sits higher has the lower threshold. Holding ``vbn``, ``vbc``, ``ibias`` and the gate levels stiff left the residual as it was, and holding ``outp`` and ``outn`` removed it. The fit now takes the settled samples in place of the codes, so the static bow no longer reads as switching, and it carries the level term. The model does not carry the level term yet, because with it ``sndr`` would fall to 69.9 dB at ff_hot on nominal devices, and the remedy lies in the switches. The stream is 48 samples at trtol 3.
     - The ``function`` bench prints ``stream_q_se_lsb`` (at most 0.000035 LSB at its four corners), ``stream_level_q_lsb``, ``stream_residual_lsb`` and ``stream_residual_band``, and ``make stream-residual`` runs 512 samples at tt with the bias lines and two gate levels probed. The level term stands in ``signoff/pending`` as ``stream_level_term``.
   * - R29
     - A staggered driver row would give the far row's ``gp`` and ``gn`` lines different loads, a term of about 0.00017 LSB for each 1% with the same sign on every far-row unit.
     - serious
     - The drivers are to be drawn as one tall cell at the pitch of the switch row, in one row with dummy lines at both ends, and ``gp`` and ``gn`` as mirror images.
     - Not built yet. The drawn driver row and its own row (the difference between the two directions, per unit and as the mean) come with the layout of the output path.
   * - R30
     - Constant switching does not reduce the mismatch term, because a handover between two switches on one output moves no charge, and it folds noise from half the clock rate into the band.
     - serious
     - Not used. The switch area and the drivers' falling-edge devices are the levers, and the slope at the crossing proved not to be one (R24).
     - ``make dynamic-seeds``.
   * - R31
     - The CPU budget had no remedy for the calibration run (14.4 to 15.2 CPU-minutes against 10), and drawn blocks will add their extraction to every bench.
     - serious
     - The capped gate level saved about 8% of a calibration run (865 and 867 CPU-seconds at tt against 943 and 936). Each clock edge of the trim costs about 15 time points, so the clock, not the network, sets the run's cost. The array's profile now costs one operating point. A clock source without breakpoints cut the trim's time points by 38% and its CPU time by 18% only, and made the co-simulation report a time reversal, so it was not kept.
     - The README's CPU ledger, and ``calibration_cpu_time`` and ``ci_cpu_time`` in ``signoff/pending`` while they are over budget.
   * - R32
     - The sigma budget named no corner and no sampling error. Sixteen draws fix a sigma to about ±18%, and the slope at the crossing is least at ss_cold, where CI's worst ``sndr`` fell.
     - serious
     - The budget is a sigma of 0.000065 LSB at the worse of tt and ss_cold, accepted when the 95% upper bound of the estimate meets it.
     - ``make dynamic-seeds`` at tt and ss_cold, whose summary prints the bound from the chi-square distribution (1.44 times the sigma for sixteen draws).
   * - R33
     - With no unit stressed, the trim at the fast, hot, low-supply crossing put units 0.2% from a threshold in the wrong code (0.566%).
     - serious
     - Step breaks through each latch regeneration in the calibration bench.
     - Own row ``trim_error_drawn``.
