`timescale 1ns / 1ps

// Reset test of leed_logic, which counts output bits left x or z after reset.
module leed_logic_reset_tb;

    localparam int HALF_PERIOD = 50;    // ns, 10 MHz clock
    localparam int PULSES = 300;
    localparam int CYCLE_LIMIT = 20000;
    localparam int REPORTED = 20;       // check points printed in full

    logic        CLK = 1'b0;
    logic        RST_N = 1'bx;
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
                $display("%0d unknown output bits at %0t (%s): T = %h, TB = %h, B = %b, BB = %b, CODE = %b, RST_N = %b",
                         count, $time, where, T, TB, B, BB, CODE, RST_N);
        end
    endtask

    // Checking starts at the first rising edge after RST_N first falls.
    always @(negedge RST_N)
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
    task automatic pulse_reset(input logic code_unknown);
        int hold;
        wait_off_edge();
        RST_N = 1'b0;
        if (armed)
            #1 check("just after RST_N falls");
        hold = 1 + $unsigned($random(seed)) % 4;
        repeat (hold) begin
            @(negedge CLK);
            CODE = code_unknown ? 8'bx : $random(seed);
        end
        random_codes(1);
        wait_off_edge();
        RST_N = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // POWER-UP
        // Every flop starts at x, with RST_N and CODE unknown for a few cycles.
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;
        repeat (2) @(negedge CLK);
        pulse_reset(1'b1);
        random_codes(6);

        // RESET PULSES
        for (int n = 0; n < PULSES; n++) begin
            pulse_reset(n % 2 == 0);
            random_codes(3 + $unsigned($random(seed)) % 6);
        end

        @(negedge CLK);
        #1;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
