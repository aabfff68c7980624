Virel datasheet
===============

Virel is a 5-bit current-steering DAC with production trim for SKY130. You drive it with 32 thermometer selects from a delta-sigma front end at 100 MS/s, and it returns a differential current into its own 1 kOhm loads. A trim run measures every unit against a reference unit and returns a 3-bit code for each, which your front end turns into the table that its loop subtracts.

Operation
---------

The macro latches ``d[31:0]`` on each rising edge of ``clk``. Each 1 steers its unit (20 uA) into ``outp`` and each 0 into ``outn``, so the differential output is ``v(outn) - v(outp) = (2k - 32) x 20 mV`` for k selects high. One LSB of the code k is therefore 40 mV differential. Present the selects at least 5 ns before the edge, for example on the falling edge of ``clk``.

A trim starts with a one-cycle pulse on ``cal_start``. The sequencer raises ``cal_en`` and ``cal_busy``, stops the driver clock so that the drivers hold their data, and waits 16 cycles. Each unit then takes 4 selection cycles and three bits of 3 settling cycles and 1 comparison cycle (9 with ``cal_votes`` high). After the 32nd unit the driver clock runs again and the table is shifted out on ``table_data`` with ``table_valid`` high, entry 0 first and MSB first, one bit a cycle. A one-cycle ``table_done`` follows the last bit. Commit the table only on ``table_done``, because a reset during shift-out also drops ``table_valid`` but never raises ``table_done``.

A trim with one vote takes 625 cycles (6.25 us at 100 MHz) from ``cal_start`` to ``table_done``, and one with nine votes takes 1393 cycles. Allow 2 ms after power-up before a trim, because the ``vbn`` filter has a time constant of about 200 us.

Trim timing
-----------

Every phase of a trim is counted in cycles of ``clk`` from the cycle after the ``cal_start`` pulse.

.. list-table::
   :header-rows: 1

   * - Phase
     - One vote
     - Nine votes
     - What the macro does
   * - start
     - 16
     - 16
     - ``cal_en`` and ``cal_busy`` rise, the driver clock stops, the sense path settles
   * - selection, per unit
     - 4
     - 4
     - the unit under test is parked on the cal bus, trim code 4
   * - each of three bits, per unit
     - 3 + 1
     - 3 + 9
     - settling cycles, then comparisons with ``cmp_clk`` high in the first half of each
   * - shift-out
     - 96
     - 96
     - ``table_valid`` high, one table bit a cycle on ``table_data``
   * - total, ``cal_start`` to ``table_done``
     - 625
     - 1393
     - 6.25 us or 13.9 us at 100 MHz

The outputs ``outp`` and ``outn`` carry the held data while the drivers are stopped, except that the unit under test is missing from them. Do not use the output during a trim.

Table format and use
--------------------

The table arrives as 32 entries of 3 bits, entry 0 first and MSB first. Code c of entry i stands for the error of unit i against the reference unit, ``(c - 3.5) x 0.75 %`` of a unit current. The reference unit's own error and the comparator offset shift every entry alike, so convert the codes to errors relative to their mean before use:

``e_i = (c_i - 3.5) x 0.0075 - mean over j of (c_j - 3.5) x 0.0075``, in units of one LSB.

Inside the modulator, the quantizer output k selects k units by data-weighted averaging, starting at the pointer. Add the entries of the selected units to k to form the value that the loop feeds back, so that the loop sees the output that the units really deliver:

``y = k + sum of e_i over the selected units``, and the error fed back is ``y - w`` for a quantizer input ``w``.

The loop then shapes the known unit errors out of the band, and DWA shapes what the table misses. A table whose sign is reversed doubles the static error instead of cancelling it, which the error model shows as an SNDR about 19 dB below that of the correct table on a strongly mismatched array.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdda, vddd
     - supply
     - 1.71 to 1.89 V, one rail on two pins within 20 mV of each other: ``vdda`` feeds the output loads, the bias and the switch-gate levels of the drivers, ``vddd`` the drivers' latches and the logic
   * - vss
     - ground
     - ground and substrate
   * - ibias
     - input
     - 20 uA bias current, sunk by the macro
   * - clk
     - input
     - 100 MHz clock, ``d`` latched on its rising edge
   * - d[31:0]
     - input
     - unit selects, 1 steers the unit to ``outp``
   * - rst_n
     - input
     - asynchronous reset, active low
   * - cal_start
     - input
     - one-cycle pulse that starts a trim
   * - cal_votes
     - input
     - static, 0 decides each bit on one comparison, 1 on the majority of nine. A production trim uses nine votes, because the noise of one comparison (0.079% of a unit current at tt, 0.104% at ff_hot) can put an entry near a threshold in the wrong code
   * - cal_busy
     - output
     - high from ``cal_start`` until the last table bit
   * - table_data, table_valid
     - output
     - serial table, 96 bits
   * - table_done
     - output
     - one-cycle pulse after the last table bit
   * - outp, outn
     - output
     - differential output, 1 kOhm to ``vdda`` each inside the macro

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 100 MHz, selects latched on the rising edge
   * - Full scale
     - 640 uA, 20 uA a unit
   * - Load
     - 1 kOhm inside the macro and 0.3 pF outside, each side
   * - Bias
     - 20 uA into ``ibias``
   * - Trim step and range
     - 0.75% of a unit current, codes 0 to 7 for -2.625% to +2.625%

Results
-------

The table below gives the worst figure of every row at each corner, from one whole sign-off run (``signoff run`` on ``signoff/virel_array.toml`` and ``signoff/virel.toml``). A row with samples gives the worst sample. The corner ``hot_low_supply_ff`` is ff devices at 1.71 V and 85 C with high resistors. Wherever a transistor bench contains the unit array, it simulates its extracted layout (Magic, capacitance only), and the other blocks are schematics. The rows of the array alone use its extraction with wire resistance. The model's figures are computed from block runs of the same corner and sample. Rows that are still open are listed in the README.

.. include:: results.rst

Power
-----

With a -6 dBFS stream at 100 MS/s the analog core draws the power below (``function`` bench, extracted array, CI run of commit 042829a). The sequencer adds 2.7 uW with both of its clocks gated (the stock flow's power report at tt), so the macro draws 1.93 mW at tt against the 3.5 mW limit. Each driver's switch-gate level is a resistor from ``vdda`` into a current sink that copies one capped bias branch, so the level follows the switch threshold while its current stays near 4 uA at tt and 15 uA at ff_hot. The comparator and the trim DAC are off outside a trim. During a trim the sequencer draws 1.99 mW at the tool's default activity.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - hot_low_supply_ff
   * - Supply power (mW)
     - 1.93
     - 1.55
     - 2.83
     - 2.48

Dynamic error
-------------

The output delivers to the band the average of each clock period, so each unit that changes state can add an error area to its period. The part of that area that keeps its sign whichever way the unit switches is ``q`` for each unit that changes state. Under data-weighted averaging the count of such units is an even function of the signal, so ``q`` folds into the band as a second harmonic. The ``model`` bench measures ``q`` on a transient of the whole core and adds it to every output sample of its loop, and the ``function`` bench fits it from its own stream. The figures come from the CI run of commit 042829a, on the extracted array.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - hot_low_supply_ff
   * - ``q``, pattern transient, four mismatch samples (LSB)
     - -0.000097 to 0.000106
     - -0.000146 to 0.000125
     - -0.000057 to 0.000109
     -
   * - ``q``, fitted to the function stream, nominal devices (LSB)
     - -0.0000087
     - -0.0000085
     - -0.0000219
     - 0.0000321
   * - Model SNDR with ``q``, worst of both arrays and both tones (dB)
     - 76.87
     - 75.99
     - 76.02
     -
   * - Model SNDR without ``q``, own array, tone near 0.35 of the band (dB)
     - 79.2 to 79.5
     - 80.0 to 80.6
     - 78.0 to 78.4
     -

With nominal devices ``q`` is a few millionths of an LSB, and device mismatch sets it, through the threshold difference of each unit's switch pair and through the drivers' falling-edge devices. Its spread over sixteen more mismatch draws (``make dynamic-seeds``, commit 042829a, model on the extracted array) is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range of ``q`` (LSB)
     - Sigma of ``q`` (LSB)
     - 95% upper bound of the sigma (LSB)
     - Worst model SNDR (dB)
   * - tt
     - -0.000220 to 0.000192
     - 0.000136
     - 0.000196
     - 73.39
   * - ss_cold
     - -0.000289 to 0.000274
     - 0.000180
     - 0.000259
     - 71.60

Two draws of the sixteen gave a model SNDR under the specification's 72 dB at ss_cold (71.60 and 71.98 dB). The sigma does not yet meet the 0.000065 LSB that the design budgets. The switching term also changes with the output level, by about -0.00008 LSB for each LSB above mid-scale at tt, because the switch whose drain sits higher has the lower threshold. The model does not carry that term yet. With it, on nominal devices, the model gives 72.3, 73.0 and 69.9 dB at tt, ss_cold and ff_hot for the tone near 0.1 of the band (a scratch run of the model), so expect less than the table above for a tone low in the band. The specification's SNDR row is therefore not met: it misses 72 dB at ff_hot (69.9 dB), and it fails at hot_low_supply_ff, where the level term is 2.5 times that at tt and the model is not run.

Plots
-----

The plots are drawn by ``make plots`` from the sign-off run of commit 042829a. They show the model's output spectrum of the sample that sets the SNDR row (ss_cold sample 3, with and without the switching term), which is the one plot that is not from tt, the untrimmed static INL of the transistors against the model for the sample and for the stressed case, the full-scale steps of the ``settling`` bench, the trim table against the unit errors measured in the same calibration run (sixteen units placed two to each code), and the layout of the unit array. The spectrum comes from the model, the layout picture from the GDS, and the other plots from transistor runs with the extracted array.

.. image:: spectrum_worst.png

.. image:: inl_tt.png

.. image:: settling_tt.png

.. image:: trim_table_tt.png

.. image:: unit_array_layout.png
