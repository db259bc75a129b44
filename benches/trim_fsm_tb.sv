// Trim-search state machine around the flash comparators

`timescale 1ns / 1ps

module trim_fsm_tb;

    localparam int COMPARATORS = 18;
    localparam real TAP_V = 0.8 / 36.0;
    localparam real STEP_V = 5.0e-3;
    localparam real DRIVE_OFFSET_V = 0.5 * STEP_V;
    localparam int CLOCK_LIMIT = 2000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic start = 1'b0;
    wire [COMPARATORS-1:0] decided;
    wire [COMPARATORS-1:0] dout;
    logic [4*COMPARATORS-1:0] fuse = '0;
    logic [4*COMPARATORS-1:0] trim;
    logic [4:0] index;
    logic searching, search_done, shift_valid, shift_data, all_done;

    real drive = 0.0;
    int expected [COMPARATORS];
    logic [4*COMPARATORS-1:0] settling = {COMPARATORS{4'd8}};
    logic [4*COMPARATORS-1:0] applied = {COMPARATORS{4'd8}};
    logic [4*COMPARATORS-1:0] shifted = '0;
    int shifted_bits = 0;
    int searches = 0;
    int failures = 0;
    int clocks = 0;
    int decision = 0;

    // The FSM clock is CLK inverted: DOUT is read on CLK's falling edge
    always #156.25 clk = ~clk;

    trim_fsm dut (
        .clk, .rst_n, .test, .start, .dout, .fuse, .trim, .index,
        .searching, .search_done, .shift_valid, .shift_data, .all_done
    );

    // Apply each trim code two decisions late, as the slice settles on a new code
    always @(negedge clk) begin
        applied <= settling;
        settling <= trim;
    end

    // Give each comparator an offset that only one code corrects, every code from 0 to 15 used
    function automatic int code_of(input int slice);
        return (7 * slice + 3) % 16;
    endfunction

    for (genvar slice = 0; slice < COMPARATORS; slice++) begin : flash
        localparam real THRESHOLD_V = (2 * slice - 17) * TAP_V;
        localparam real OFFSET_V = DRIVE_OFFSET_V - (code_of(slice) - 8 + 0.5) * STEP_V;
        flash_comparator #(.STEP_V(STEP_V)) comparator (
            .clk(~clk), .vin(drive), .threshold(THRESHOLD_V), .offset(OFFSET_V),
            .code(applied[4*slice +: 4]), .out(decided[slice])
        );
    end

    // Turn three decisions in every seven to the wrong side, so only a true majority of seven holds
    always @(negedge clk) decision <= decision + 1;
    assign dout = decided ^ {COMPARATORS{decision % 7 == 0 || decision % 7 == 2 || decision % 7 == 5}};

    // Count clocks, searches and shifted fuse bits
    always @(posedge clk) begin
        clocks <= clocks + 1;
        if (shift_valid) begin
            shifted[shifted_bits] <= shift_data;
            shifted_bits <= shifted_bits + 1;
        end
    end
    always @(posedge search_done) searches <= searches + 1;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    // Move the tester's inputs between the FSM's clock edges
    task automatic wait_clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        for (int k = 0; k < COMPARATORS; k++) begin
            expected[k] = code_of(k);
        end

        $display("trim_fsm_tb: reset");
        wait_clocks(3);
        rst_n = 1'b1;
        test = 1'b1;
        wait_clocks(2);
        check(!searching && !search_done, "idle after reset");

        for (int k = 0; k < COMPARATORS; k++) begin
            // Move the level late, then ask for the search once it has settled
            wait_clocks(3 + k % 4);
            check(!searching, $sformatf("comparator %0d: no search before its start", k));
            drive = (2 * k - 17) * TAP_V + DRIVE_OFFSET_V;
            wait_clocks(4);
            check(index == k, $sformatf("comparator %0d: index %0d", k, index));
            start = 1'b1;
            wait_clocks(6);
            start = 1'b0;
            while (!search_done && clocks < CLOCK_LIMIT) wait_clocks(1);
            check(search_done, $sformatf("comparator %0d: search never ended", k));
            check(trim[4*k +: 4] == expected[k],
                  $sformatf("comparator %0d: code %0d, expected %0d", k, trim[4*k +: 4], expected[k]));
            $display("trim_fsm_tb: comparator %0d code %0d", k, trim[4*k +: 4]);
        end

        while (!all_done && clocks < CLOCK_LIMIT) wait_clocks(1);
        wait_clocks(2);
        check(all_done, "shift-out never ended");
        check(searches == COMPARATORS, $sformatf("%0d searches flagged", searches));
        check(shifted_bits == 4 * COMPARATORS, $sformatf("%0d bits shifted", shifted_bits));
        for (int k = 0; k < COMPARATORS; k++) begin
            check(shifted[4*k +: 4] == (expected[k] ^ 8),
                  $sformatf("fuse word %0d: %b", k, shifted[4*k +: 4]));
        end

        // Normal mode passes the fuses, stored XOR 8, to the trim lines
        fuse = shifted;
        test = 1'b0;
        wait_clocks(2);
        for (int k = 0; k < COMPARATORS; k++) begin
            check(trim[4*k +: 4] == expected[k], $sformatf("normal mode trim %0d", k));
        end
        fuse = '0;
        #1;
        check(trim == {COMPARATORS{4'b1000}}, "unblown fuses give zero shift");
        check(!all_done && !searching, "test low ends the search mode");

        $display("trim_fsm_tb: %0d clocks", clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
