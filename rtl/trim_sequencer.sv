// Trim sequencer

module trim_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        cal_votes,
    input  logic        cmp_out,
    output logic [31:0] uut,
    output logic        cal_en,
    output logic [2:0]  trim,
    output logic        cmp_clk,
    output logic        clk_en,
    output logic        cal_busy,
    output logic        table_data,
    output logic        table_valid,
    output logic        table_done
);

    localparam int WAIT_CYCLES   = 16;
    localparam int SELECT_CYCLES = 4;
    localparam int SETTLE_CYCLES = 3;
    localparam int TABLE_BITS    = 96;

    typedef enum logic [2:0] {
        IDLE, WAIT, SELECT, SETTLE, COMPARE, SHIFT, DONE
    } state_t;

    state_t      state;
    logic [6:0]  count;
    logic [4:0]  unit;
    logic [1:0]  bit_index;
    logic [2:0]  code;
    logic [3:0]  votes_high;
    logic [95:0] table_bits;

    // Gate own clock while idle
    logic run, run_latched, gclk;
    assign run = (state != IDLE) || cal_start;
    always_latch if (!clk) run_latched = run;
    assign gclk = clk & run_latched;

    // Gate comparator clock to the comparison cycles
    logic compare_next, compare_latched;
    assign compare_next = (state == SETTLE && count == 0) || (state == COMPARE && count != 0);
    always_latch if (!clk) compare_latched = compare_next;
    assign cmp_clk = clk & compare_latched;

    // Count the votes of the bit under test
    logic [3:0] vote_count;
    logic [3:0] votes_total;
    logic       decision;
    logic [2:0] bit_mask;
    logic [2:0] resolved;
    assign vote_count  = votes_high + {3'b000, cmp_out};
    assign votes_total = cal_votes ? 4'd9 : 4'd1;
    assign decision    = (vote_count > (votes_total >> 1));
    assign bit_mask    = 3'b001 << bit_index;
    assign resolved    = decision ? code : (code & ~bit_mask);

    // Step through the trim
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            unit       <= '0;
            bit_index  <= '0;
            code       <= '0;
            votes_high <= '0;
            table_bits <= '0;
        end else begin
            case (state)
                IDLE: if (cal_start) begin
                    state <= WAIT;
                    count <= 7'(WAIT_CYCLES - 1);
                end

                WAIT: if (count == 0) begin
                    state <= SELECT;
                    count <= 7'(SELECT_CYCLES - 1);
                    unit  <= '0;
                end else count <= count - 1;

                SELECT: if (count == 0) begin
                    state     <= SETTLE;
                    count     <= 7'(SETTLE_CYCLES - 1);
                    bit_index <= 2'd2;
                    code      <= 3'b100;
                end else count <= count - 1;

                SETTLE: if (count == 0) begin
                    state      <= COMPARE;
                    count      <= 7'(votes_total - 1);
                    votes_high <= '0;
                end else count <= count - 1;

                // Read each vote at the edge that ends its comparison cycle
                COMPARE: begin
                    votes_high <= vote_count;
                    if (count != 0) count <= count - 1;
                    else if (bit_index != 0) begin
                        state     <= SETTLE;
                        count     <= 7'(SETTLE_CYCLES - 1);
                        bit_index <= bit_index - 1;
                        code      <= resolved | (bit_mask >> 1);
                    end else begin
                        table_bits <= {table_bits[92:0], resolved};
                        if (unit == 5'd31) begin
                            state <= SHIFT;
                            count <= 7'(TABLE_BITS - 1);
                        end else begin
                            state <= SELECT;
                            count <= 7'(SELECT_CYCLES - 1);
                            unit  <= unit + 1;
                        end
                    end
                end

                // Shift the table out, entry 0 and its MSB first
                SHIFT: begin
                    table_bits <= {table_bits[94:0], 1'b0};
                    if (count == 0) state <= DONE;
                    else count <= count - 1;
                end

                DONE: state <= IDLE;

                default: state <= IDLE;
            endcase
        end
    end

    // Decode outputs
    assign table_data = (state == SHIFT) & table_bits[95];

    always_comb begin
        cal_en      = (state == WAIT) || (state == SELECT) || (state == SETTLE) || (state == COMPARE);
        clk_en      = !cal_en;
        cal_busy    = cal_en || (state == SHIFT);
        table_valid = (state == SHIFT);
        table_done  = (state == DONE);
        trim        = (state == SETTLE || state == COMPARE) ? code : (cal_en ? 3'b100 : 3'b000);
        uut         = '0;
        if (state == SELECT || state == SETTLE || state == COMPARE) uut[unit] = 1'b1;
    end

endmodule
