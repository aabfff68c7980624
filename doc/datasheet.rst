Virel datasheet
===============

Virel is a 5-bit current-steering DAC with production trim for SKY130. You drive it with 32 thermometer selects from a delta-sigma front end at 100 MS/s, and it returns a differential current into its own 1 kOhm loads. A trim run measures every unit against a reference unit and returns a 3-bit code for each, which your front end turns into the table that its loop subtracts.

Operation
---------

The macro latches ``d[31:0]`` on each rising edge of ``clk``. Each 1 steers its unit (20 uA) into ``outp`` and each 0 into ``outn``, so the differential output is ``v(outn) - v(outp) = (2k - 32) x 20 mV`` for k selects high. One LSB of the code k is therefore 40 mV differential. Present the selects at least 5 ns before the edge, for example on the falling edge of ``clk``.

A trim starts with a one-cycle pulse on ``cal_start``. The sequencer raises ``cal_en`` and ``cal_busy``, stops the driver clock so that the drivers hold their data, and waits 16 cycles. Each unit then takes 4 selection cycles and three bits of 3 settling cycles and 1 comparison cycle (9 with ``cal_votes`` high). After the 32nd unit the driver clock runs again and the table is shifted out on ``table_data`` with ``table_valid`` high, entry 0 first and MSB first, one bit a cycle. A one-cycle ``table_done`` follows the last bit. Commit the table only on ``table_done``, because a reset during shift-out also drops ``table_valid`` but never raises ``table_done``.

A trim with one vote takes 625 cycles (6.25 us at 100 MHz) from ``cal_start`` to ``table_done``, and one with nine votes takes 1393 cycles. Allow 2 ms after power-up before a trim, because the ``vbn`` filter has a time constant of about 200 us.

Code c of an entry stands for the unit error ``(c - 3.5) x 0.75 %`` relative to the reference unit plus the comparator's offset. Take the entries relative to their mean to remove that offset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdda, vddd
     - supply
     - 1.71 to 1.89 V, one rail on two pins (analog, and drivers and logic), within 20 mV of each other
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
     - static, 0 decides each bit on one comparison, 1 on the majority of nine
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

Performance
-----------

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

The figures measured under these conditions (settling, noise, headroom, sample error, power, unit sigma and trim error, each with its corner and the run that made it) are in the results table of the project's README. They come from the extracted unit array with the other blocks as schematics, except where the README says otherwise.

Plots
-----

Both plots were drawn by ``python3 -m virel.plots`` from the tt runs of the ``function`` and ``settling`` benches in ``signoff run signoff/virel.toml``, on the schematic of the first cut, before the array was drawn.

.. image:: function_tt.png

.. image:: settling_tt.png
