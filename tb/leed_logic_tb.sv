`timescale 1ns / 1ps

// Self-checking testbench of leed_logic against a reference model of its decoder and flops.
module leed_logic_tb;

    localparam int HALF_PERIOD = 50;    // ns, 10 MHz clock
    localparam int RANDOM_CODES = 4000;
    localparam int RESET_ODDS = 32;     // one reset pulse in this many random codes
    localparam int CYCLE_LIMIT = 20000;
    localparam int REPORTED = 20;       // mismatches printed in full

    logic        CLK = 1'b0;
    logic        RST_N;
    logic [7:0]  CODE;
    logic [63:1] T;
    logic [63:1] TB;
    logic [1:0]  B;
    logic [1:0]  BB;

    integer seed = 1;
    int     checks = 0;
    int     failures = 0;
    int     cycles = 0;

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
            $fatal(1, "leed_logic_tb: stopped after %0d cycles", CYCLE_LIMIT);
    end

    // REFERENCE MODEL
    // The synchroniser is counted in rising edges seen with RST_N high. The
    // flops keep their reset values through the first two and take CODE from
    // the third on.
    int         edges_released = 0;
    logic       model_running = 1'b0;
    logic [7:0] model_code = 8'd0;

    always @(negedge RST_N) begin
        edges_released = 0;
        model_running = 1'b0;
    end

    always @(posedge CLK)
        if (RST_N === 1'b1) begin
            model_running = (edges_released >= 2);
            model_code = CODE;
            if (edges_released < 2)
                edges_released++;
        end

    function automatic logic [63:1] ladder(input logic [7:0] code);
        logic [63:0] ones;
        ones = (64'd1 << (code / 4)) - 64'd1;
        return ones[62:0];
    endfunction

    // CHECKS
    task automatic compare(input string name, input logic [63:0] seen, input logic [63:0] wanted);
        if (seen !== wanted) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %0t: %s = %h, expected %h (model code %0d, running %b)",
                         $time, name, seen, wanted, model_code, model_running);
        end
    endtask

    task automatic check;
        logic [63:1] thermometer;
        logic [63:1] complement;
        logic [1:0]  binary;
        logic [1:0]  binary_complement;
        thermometer = model_running ? ladder(model_code) : 63'd0;
        complement = ~thermometer;
        binary = model_running ? 2'(model_code % 4) : 2'b00;
        binary_complement = ~binary;
        checks++;
        compare("T", T, thermometer);
        compare("TB", TB, complement);
        compare("B", B, binary);
        compare("BB", BB, binary_complement);
    endtask

    always @(negedge CLK)
        check();

    // STIMULUS
    // Inputs change on the falling edge or at least 3 ns from any edge.
    task automatic apply(input logic [7:0] code);
        CODE = code;
        @(negedge CLK);
    endtask

    task automatic wait_off_edge;
        #(1 + $unsigned($random(seed)) % (2 * HALF_PERIOD));
        while ($time % HALF_PERIOD < 3 || $time % HALF_PERIOD > HALF_PERIOD - 3)
            #1;
    endtask

    task automatic pulse_reset;
        int hold;
        wait_off_edge();
        RST_N = 1'b0;
        #1 check();
        hold = $unsigned($random(seed)) % 4;
        repeat (hold) @(posedge CLK);
        wait_off_edge();
        RST_N = 1'b1;
        @(negedge CLK);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        RST_N = 1'b0;
        CODE = 8'd0;
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;
        repeat (2) @(negedge CLK);

        // SWEEPS
        for (int code = 0; code < 256; code++)
            apply(code);
        for (int code = 255; code >= 0; code--)
            apply(code);

        // RANDOM CODES AND RESETS
        for (int n = 0; n < RANDOM_CODES; n++) begin
            apply($random(seed));
            if ($unsigned($random(seed)) % RESET_ODDS == 0)
                pulse_reset();
        end

        @(negedge CLK);
        #1;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
