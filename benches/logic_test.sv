// Self-checking testbench of the trim sequencer

`timescale 1ns / 1ps

module logic_test;

    `include "sequencer_harness.svh"

    int failures = 0;
    int unit_error[32];     // unit error against the reference, in hundredths of a trim step
    int wrong_votes = 0;    // votes of each bit that the comparator model gets wrong
    int vote_index = 0;

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Comparator model: a unit is above the threshold of code k when its error exceeds k - 4 steps
    function automatic int selected();
        selected = -1;
        for (int i = 0; i < 32; i++) if (uut[i]) selected = (selected == -1) ? i : -2;
    endfunction

    always @(posedge cmp_clk) if (rst_n) begin
        int unit;
        logic right;
        unit = selected();
        if (unit < 0) fail("comparison without exactly one unit selected");
        else begin
            right = unit_error[unit] > 100 * (int'(trim) - 4);
            cmp_out <= #1 (vote_index % 9 < wrong_votes) ? !right : right;
        end
        vote_index++;
    end

    // Expected code: how many of the thresholds 1 to 7 the unit lies above
    function automatic int expected(int unit);
        expected = 0;
        for (int k = 1; k < 8; k++) if (unit_error[unit] > 100 * (k - 4)) expected = k;
    endfunction

    // Check the outputs on every cycle of a trim
    always @(negedge clk) if (rst_n && cal_en) begin
        if (clk_en) fail("driver clock running during the unit walk");
        if (!cal_busy) fail("cal_busy low during the unit walk");
        if ($countones(uut) > 1) fail("more than one unit selected");
    end

    // Run one trim and read its table at the falling edges. cycles counts the rising
    // edges from the one that samples cal_start to the one that raises table_done.
    task automatic run_trim(input int votes, output logic [95:0] bits, output int cycles, input int stop_at = -1);
        int count = 0;
        bits = '0;
        vote_index = 0;
        cal_votes = votes;
        @(negedge clk) cal_start = 1'b1;
        @(negedge clk) cal_start = 1'b0;
        cycles = 1;
        while (!table_done && cycles < 2000) begin
            if (table_valid) begin
                bits = {bits[94:0], table_data};
                count++;
                if (count == stop_at) return;
            end
            @(negedge clk);
            cycles++;
        end
        if (count != 96) fail($sformatf("table had %0d bits", count));
        @(negedge clk) if (table_done) fail("table_done longer than one cycle");
    endtask

    task automatic check_table(logic [95:0] bits, string what);
        for (int unit = 0; unit < 32; unit++) begin
            int code = bits[95 - 3 * unit -: 3];
            if (code != expected(unit))
                fail($sformatf("%s: unit %0d code %0d, expected %0d", what, unit, code, expected(unit)));
        end
    endtask

    initial begin
        logic [95:0] bits;
        int cycles;

        // Spread the unit errors over all eight codes, away from the thresholds
        for (int unit = 0; unit < 32; unit++) unit_error[unit] = -380 + 25 * unit;

        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        if (cal_busy || cal_en || !clk_en || table_valid || table_done) fail("outputs not idle after reset");

        $display("trim with one vote a bit");
        run_trim(0, bits, cycles);
        check_table(bits, "one vote");
        if (cycles != 625) fail($sformatf("one-vote trim took %0d cycles, not 625", cycles));

        $display("trim with nine votes and four wrong votes a bit");
        wrong_votes = 4;
        run_trim(1, bits, cycles);
        check_table(bits, "nine votes");
        if (cycles != 1393) fail($sformatf("nine-vote trim took %0d cycles, not 1393", cycles));

        $display("trim with one vote and every vote wrong, which must change the table");
        wrong_votes = 9;
        run_trim(0, bits, cycles);
        begin
            int same;
            same = 0;
            for (int unit = 0; unit < 32; unit++) same += (bits[95 - 3 * unit -: 3] == expected(unit));
            if (same == 32) fail("a comparator that always lies gave the right table");
        end
        wrong_votes = 0;

        $display("reset at bit 50 of the shift-out");
        run_trim(0, bits, cycles, 50);
        @(negedge clk) rst_n = 1'b0;
        repeat (3) begin
            @(posedge clk) #1;
            if (table_done) fail("table_done raised by reset");
            if (cal_busy || table_valid) fail("reset left the shift-out running");
        end
        @(negedge clk) rst_n = 1'b1;
        repeat (200) @(posedge clk) if (table_done) fail("table_done after a reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
