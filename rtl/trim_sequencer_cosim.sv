// Trim sequencer for d_cosim

`timescale 1ps / 1ps

// The first node of a d_cosim port list is its vector's MSB, so each vector
// is packed in the order that the deck lists its nodes. Icarus under d_cosim
// hangs on a port wider than 32 bits, so uut has an output vector of its own.
module trim_sequencer_cosim (
    input  logic [4:0]  pins_in,
    output logic [31:0] uut_out,
    output logic [9:0]  pins_out
);

    logic [31:0] uut;
    logic [2:0]  trim;
    logic        cal_en, cmp_clk, clk_en, cal_busy, table_data, table_valid, table_done;

    // Deck order: clk rst_n cal_start cal_votes cmp_out
    trim_sequencer sequencer (
        .clk        (pins_in[4]),
        .rst_n      (pins_in[3]),
        .cal_start  (pins_in[2]),
        .cal_votes  (pins_in[1]),
        .cmp_out    (pins_in[0]),
        .uut        (uut),
        .cal_en     (cal_en),
        .trim       (trim),
        .cmp_clk    (cmp_clk),
        .clk_en     (clk_en),
        .cal_busy   (cal_busy),
        .table_data (table_data),
        .table_valid(table_valid),
        .table_done (table_done)
    );

    // Deck order: uut0 to uut31
    always_comb for (int i = 0; i < 32; i++) uut_out[31 - i] = uut[i];

    // Deck order: cal_en t0 t1 t2 cmp_clk clk_en cal_busy table_data table_valid table_done
    assign pins_out = {cal_en, trim[0], trim[1], trim[2], cmp_clk, clk_en, cal_busy, table_data, table_valid, table_done};

    // Report the trim's progress in the run's log, which is written as it runs
    always @(uut)
        if (uut != 0 && (uut & (uut - 1)) == 0) begin
            $display("progress: trimming unit %0d at %0d ns", $clog2(uut), $time / 1000);
            $fflush;
        end

    always @(posedge table_valid) begin
        $display("progress: table shift-out starts at %0d ns", $time / 1000);
        $fflush;
    end

    always @(posedge table_done) begin
        $display("progress: table done at %0d ns", $time / 1000);
        $fflush;
    end

endmodule
