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

    state_t      state, state_next;
    logic [6:0]  count, count_next;
    logic [4:0]  unit, unit_next;
    logic [1:0]  bit_index, bit_index_next;
    logic [2:0]  code, code_next;
    logic [3:0]  votes_high, votes_high_next;
    logic [95:0] table_bits, table_bits_next;

    // Gate own clock while idle
    logic gclk;
    clock_gate idle_gate (.clk(clk), .enable((state != IDLE) || cal_start), .gated(gclk));

    // Gate comparator clock to the comparison cycles. It is taken from the idle
    // gate's output, so that no clock buffer runs while the sequencer is idle.
    logic compare_enable;
    clock_gate compare_gate (.clk(gclk), .enable(compare_enable), .gated(cmp_clk));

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
    always_comb begin
        state_next      = state;
        count_next      = count;
        unit_next       = unit;
        bit_index_next  = bit_index;
        code_next       = code;
        votes_high_next = votes_high;
        table_bits_next = table_bits;

        case (state)
            IDLE: if (cal_start) begin
                state_next = WAIT;
                count_next = 7'(WAIT_CYCLES - 1);
            end

            WAIT: if (count == 0) begin
                state_next = SELECT;
                count_next = 7'(SELECT_CYCLES - 1);
                unit_next  = '0;
            end else count_next = count - 1;

            SELECT: if (count == 0) begin
                state_next     = SETTLE;
                count_next     = 7'(SETTLE_CYCLES - 1);
                bit_index_next = 2'd2;
                code_next      = 3'b100;
            end else count_next = count - 1;

            SETTLE: if (count == 0) begin
                state_next      = COMPARE;
                count_next      = 7'(votes_total - 1);
                votes_high_next = '0;
            end else count_next = count - 1;

            // Read each vote at the edge that ends its comparison cycle
            COMPARE: begin
                votes_high_next = vote_count;
                if (count != 0) count_next = count - 1;
                else if (bit_index != 0) begin
                    state_next     = SETTLE;
                    count_next     = 7'(SETTLE_CYCLES - 1);
                    bit_index_next = bit_index - 1;
                    code_next      = resolved | (bit_mask >> 1);
                end else begin
                    table_bits_next = (table_bits << 3) | 96'(resolved);
                    if (unit == 5'd31) begin
                        state_next = SHIFT;
                        count_next = 7'(TABLE_BITS - 1);
                    end else begin
                        state_next = SELECT;
                        count_next = 7'(SELECT_CYCLES - 1);
                        unit_next  = unit + 1;
                    end
                end
            end

            // Shift the table out, entry 0 and its MSB first
            SHIFT: begin
                table_bits_next = table_bits << 1;
                if (count == 0) state_next = DONE;
                else count_next = count - 1;
            end

            DONE: state_next = IDLE;

            default: state_next = IDLE;
        endcase
    end

    // Decode the outputs from the next state, so that each one leaves a flip-flop
    // at the edge where the state changes and cannot glitch
    logic walk_next, select_next, search_next, shift_next;
    assign walk_next   = (state_next == WAIT) || select_next;
    assign select_next = (state_next == SELECT) || search_next;
    assign search_next = (state_next == SETTLE) || (state_next == COMPARE);
    assign shift_next  = (state_next == SHIFT);

    // Register the state and the outputs
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            count          <= '0;
            unit           <= '0;
            bit_index      <= '0;
            code           <= '0;
            votes_high     <= '0;
            table_bits     <= '0;
            compare_enable <= 1'b0;
            uut            <= '0;
            cal_en         <= 1'b0;
            clk_en         <= 1'b1;
            trim           <= '0;
            cal_busy       <= 1'b0;
            table_data     <= 1'b0;
            table_valid    <= 1'b0;
            table_done     <= 1'b0;
        end else begin
            state      <= state_next;
            count      <= count_next;
            unit       <= unit_next;
            bit_index  <= bit_index_next;
            code       <= code_next;
            votes_high <= votes_high_next;
            table_bits <= table_bits_next;

            // Raise the comparator gate's enable one cycle ahead of each comparison cycle,
            // so that its latch takes it in the low half before that cycle
            compare_enable <= (state_next == SETTLE && count_next == 0) || (state_next == COMPARE && count_next != 0);

            uut         <= select_next ? 32'd1 << unit_next : '0;
            cal_en      <= walk_next;
            clk_en      <= !walk_next;
            trim        <= search_next ? code_next : (walk_next ? 3'b100 : 3'b000);
            cal_busy    <= walk_next || shift_next;
            table_data  <= shift_next && table_bits_next[95];
            table_valid <= shift_next;
            table_done  <= (state_next == DONE);
        end
    end

endmodule

// Clock gate
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    // The flow script defines ICG_CELL, so that synthesis places the kit's
    // integrated clock gate and every simulator reads the latch below
`ifdef ICG_CELL
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;
    always_latch if (!clk) enable_latched = enable;
    assign gated = clk & enable_latched;
`endif

endmodule
