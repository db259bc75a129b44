// Reset test of the trim-search state machine

`timescale 1ns / 1ps

module trim_fsm_reset;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b1;
    logic start = 1'b0;
    logic [17:0] dout = '0;
    logic [71:0] fuse = '0;
    logic [71:0] trim;
    logic [4:0] index;
    logic searching, search_done, shift_valid, shift_data, all_done;
    int unknown = 0;

    always #156.25 clk = ~clk;

    trim_fsm dut (
        .clk, .rst_n, .test, .start, .dout, .fuse, .trim, .index,
        .searching, .search_done, .shift_valid, .shift_data, .all_done
    );

    // Count every output bit that is X or Z
    task automatic count_unknown(input string when);
        int bits;
        bits = $countbits({trim, index, searching, search_done, shift_valid, shift_data, all_done}, 1'bx, 1'bz);
        if (bits != 0) $display("trim_fsm_reset: %0d unknown output bits %s", bits, when);
        unknown += bits;
    endtask

    initial begin
        // Assert the reset from power-up, with every register still unknown
        #5 rst_n = 1'b0;
        #5 count_unknown("in reset");
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge clk);
            count_unknown($sformatf("after reset, clock %0d", cycle));
        end
        test = 1'b0;
        @(negedge clk);
        count_unknown("in normal mode");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
