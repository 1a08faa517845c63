`timescale 1ns / 1ps

module leed_logic_reset_tb;

    localparam int HALF_PERIOD = 50;    // ns, 10 MHz clock
    localparam int PULSES = 300;
    localparam int CYCLE_LIMIT = 20000;
    localparam int REPORTED = 20;       // check points printed in full

    // what a reset pulse lowers
    localparam int BY_RESET = 0;
    localparam int BY_ENABLE = 1;
    localparam int BY_BOTH = 2;         // RST_N, then EN, released in either order

    logic        CLK = 1'b0;
    logic        RST_N = 1'bx;
    logic        EN = 1'bx;
    logic [7:0]  CODE = 8'bx;
    logic [63:1] T;
    logic [63:1] TB;
    logic [1:0]  B;
    logic [1:0]  BB;

    integer seed = 2;
    int     checks = 0;
    int     unknown_outputs = 0;
    int     bad_points = 0;
    int     cycles = 0;
    logic   reset_seen = 1'b0;
    logic   armed = 1'b0;

    leed_logic dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .CODE(CODE),
        .T(T),
        .TB(TB),
        .B(B),
        .BB(BB)
    );

    always #HALF_PERIOD CLK = ~CLK;

    // WATCHDOG
    always @(posedge CLK) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "leed_logic_reset_tb: stopped after %0d cycles", CYCLE_LIMIT);
    end

    // CHECKS
    function automatic int unknown_bits(input logic [129:0] outputs);
        int count = 0;
        for (int k = 0; k < 130; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check(input string where);
        int count;
        count = unknown_bits({T, TB, B, BB});
        checks++;
        unknown_outputs += count;
        if (count > 0) begin
            bad_points++;
            if (bad_points <= REPORTED)
                $display("%0d unknown output bits at %0t (%s): T = %h, TB = %h, B = %b, BB = %b, CODE = %b, RST_N = %b, EN = %b",
                         count, $time, where, T, TB, B, BB, CODE, RST_N, EN);
        end
    endtask

    // Checking starts at the first rising edge after RST_N or EN first falls.
    always @(negedge RST_N or negedge EN)
        reset_seen = 1'b1;

    always @(posedge CLK)
        if (reset_seen) begin
            armed = 1'b1;
            #1 check("after the rising edge");
        end

    always @(negedge CLK)
        if (armed)
            check("at the falling edge");

    // STIMULUS
    // Inputs change on the falling edge or at least 3 ns from any edge.
    task automatic wait_off_edge;
        #(1 + $unsigned($random(seed)) % (2 * HALF_PERIOD));
        while ($time % HALF_PERIOD < 3 || $time % HALF_PERIOD > HALF_PERIOD - 3)
            #1;
    endtask

    task automatic random_codes(input int count);
        repeat (count) begin
            @(negedge CLK);
            CODE = $random(seed);
        end
    endtask

    // CODE is x through every other pulse and random through the rest. It is
    // random from one falling edge before the release onwards, because the
    // flops take it from the third rising edge after.
    task automatic pulse_reset(input logic code_unknown, input int kind);
        int   hold;
        logic enable_first;
        hold = 1 + $unsigned($random(seed)) % 4;
        enable_first = $random(seed);
        wait_off_edge();
        if (kind == BY_ENABLE)
            EN = 1'b0;
        else
            RST_N = 1'b0;
        if (armed)
            #1 check("just after the pulse starts");
        repeat (hold) begin
            @(negedge CLK);
            CODE = code_unknown ? 8'bx : $random(seed);
        end

        if (kind == BY_BOTH) begin
            wait_off_edge();
            EN = 1'b0;
            #1 check("just after EN falls with RST_N low");
            wait_off_edge();
            if (enable_first)
                EN = 1'b1;
            else
                RST_N = 1'b1;
            @(negedge CLK);
            CODE = code_unknown ? 8'bx : $random(seed);
        end

        random_codes(1);
        wait_off_edge();
        RST_N = 1'b1;
        EN = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // POWER-UP
        // Every flop starts at x, with RST_N, EN and CODE unknown for a few cycles.
        // EN falls first, and RST_N is driven high while EN is still low.
        repeat (3) @(negedge CLK);
        wait_off_edge();
        EN = 1'b0;
        repeat (2) @(negedge CLK);
        RST_N = 1'b1;
        random_codes(1);
        wait_off_edge();
        EN = 1'b1;
        random_codes(6);
        pulse_reset(1'b1, BY_RESET);
        random_codes(6);

        // RESET PULSES
        for (int n = 0; n < PULSES; n++) begin
            pulse_reset(n % 2 == 0, n % 3);
            random_codes(3 + $unsigned($random(seed)) % 6);
        end

        @(negedge CLK);
        #1;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
