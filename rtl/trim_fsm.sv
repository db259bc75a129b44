// Trim-search state machine

module trim_fsm #(
    parameter int COMPARATORS = 18,
    parameter int WAIT_CLOCKS = 2,
    parameter int DECISIONS = 7
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       test,
    input  logic                       start,
    input  logic [COMPARATORS-1:0]     dout,
    input  logic [4*COMPARATORS-1:0]   fuse,
    output logic [4*COMPARATORS-1:0]   trim,
    output logic [4:0]                 index,
    output logic                       searching,
    output logic                       search_done,
    output logic                       shift_valid,
    output logic                       shift_data,
    output logic                       all_done
);

    localparam int BITS = 4 * COMPARATORS;
    localparam logic [3:0] ZERO_SHIFT = 4'b1000;

    typedef enum logic [2:0] {IDLE, SETTLE, DECIDE, SHIFT, DONE} state_t;

    state_t state;
    logic [3:0] codes [COMPARATORS];
    logic [3:0] code;
    logic [1:0] bit_index;
    logic [2:0] clocks;
    logic [2:0] ones;
    logic [6:0] shift_count;
    logic [6:0] shift_bit;
    logic [3:0] fuse_word;
    logic start_seen;
    logic start_edge;
    logic majority;

    // Only a fresh start request begins a search
    assign start_edge = start && !start_seen;

    // Keep the bit when most of the decisions, the current one included, are high
    assign majority = (ones + {2'b00, dout[index]}) > (DECISIONS / 2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
        end else begin
            start_seen <= start;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            index <= '0;
            code <= '0;
            bit_index <= 2'd3;
            clocks <= '0;
            ones <= '0;
            shift_count <= '0;
            search_done <= 1'b0;
            all_done <= 1'b0;
            for (int k = 0; k < COMPARATORS; k++) begin
                codes[k] <= ZERO_SHIFT;
            end
        end else if (!test) begin
            // Leaving test mode ends any search; the found codes stay
            state <= IDLE;
            index <= '0;
            shift_count <= '0;
            search_done <= 1'b0;
            all_done <= 1'b0;
        end else begin
            case (state)
                // Wait for the tester to settle the level of comparator index
                IDLE: begin
                    if (start_edge) begin
                        search_done <= 1'b0;
                        code <= ZERO_SHIFT;
                        bit_index <= 2'd3;
                        clocks <= '0;
                        state <= SETTLE;
                    end
                end

                // Let the comparator settle on the trial code
                SETTLE: begin
                    if (clocks == WAIT_CLOCKS - 1) begin
                        clocks <= '0;
                        ones <= '0;
                        state <= DECIDE;
                    end else begin
                        clocks <= clocks + 3'd1;
                    end
                end

                // Count the decisions, then keep or clear the trial bit and try the next one
                DECIDE: begin
                    if (clocks == DECISIONS - 1) begin
                        clocks <= '0;
                        if (bit_index == 2'd0) begin
                            codes[index] <= majority ? code : (code & ~4'b0001);
                            search_done <= 1'b1;
                            if (index == COMPARATORS - 1) begin
                                index <= '0;
                                shift_count <= 7'd0;
                                state <= SHIFT;
                            end else begin
                                index <= index + 5'd1;
                                state <= IDLE;
                            end
                        end else begin
                            code <= (majority ? code : (code & ~(4'b0001 << bit_index)))
                                    | (4'b0001 << (bit_index - 2'd1));
                            bit_index <= bit_index - 2'd1;
                            state <= SETTLE;
                        end
                    end else begin
                        ones <= ones + {2'b00, dout[index]};
                        clocks <= clocks + 3'd1;
                    end
                end

                // Shift the fuse words out, comparator 0 first, LSB first
                SHIFT: begin
                    if (shift_count == BITS) begin
                        shift_count <= '0;
                        all_done <= 1'b1;
                        state <= DONE;
                    end else begin
                        shift_count <= shift_count + 7'd1;
                    end
                end

                DONE: ;

                default: state <= IDLE;
            endcase
        end
    end

    assign searching = (state == SETTLE) || (state == DECIDE);
    assign shift_valid = (state == SHIFT) && (shift_count != 7'd0);
    assign shift_bit = shift_count - 7'd1;
    assign fuse_word = codes[shift_bit[6:2]] ^ ZERO_SHIFT;
    assign shift_data = shift_valid && fuse_word[shift_bit[1:0]];

    // Drive the trial code of the comparator under search, the found codes in test mode, the fuses otherwise
    always_comb begin
        for (int k = 0; k < COMPARATORS; k++) begin
            if (!test) begin
                trim[4*k +: 4] = fuse[4*k +: 4] ^ ZERO_SHIFT;
            end else if (searching && index == k) begin
                trim[4*k +: 4] = code;
            end else begin
                trim[4*k +: 4] = codes[k];
            end
        end
    end

endmodule
