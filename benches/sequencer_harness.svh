// Sequencer under test with a 100 MHz clock

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cal_start = 1'b0;
    logic        cal_votes = 1'b0;
    logic        cmp_out = 1'b0;
    logic [31:0] uut;
    logic [2:0]  trim;
    logic        cal_en, cmp_clk, clk_en, cal_busy, table_data, table_valid, table_done;

    trim_sequencer dut (.*);

    always #5 clk = ~clk;
