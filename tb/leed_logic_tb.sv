`timescale 1ns / 1ps

module leed_logic_tb;

    localparam int HALF_PERIOD = 50;    // ns, 10 MHz clock
    localparam int RANDOM_CODES = 4000;
    localparam int RESET_ODDS = 32;     // one reset pulse in this many random codes
    localparam int MODE_ROUNDS = 25;    // rounds of the four EN mode changes
    localparam int TIME_LIMIT = 2000000;  // ns
    localparam int REPORTED = 20;       // mismatches printed in full

    logic        CLK = 1'b0;
    logic        clock_on = 1'b1;
    logic        RST_N;
    logic        EN;
    logic [7:0]  CODE;
    logic [63:1] T;
    logic [63:1] TB;
    logic [1:0]  B;
    logic [1:0]  BB;

    integer seed = 1;
    int     checks = 0;
    int     failures = 0;
    int     running_drops = 0;
    int     rises_in_reset = 0;
    int     single_periods = 0;
    int     stopped_falls = 0;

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

    // The clock keeps its phase while stopped, so it restarts on the same grid of edges.
    always #HALF_PERIOD
        if (clock_on)
            CLK = ~CLK;

    // WATCHDOG
    // A time limit rather than a cycle count, because the clock is stopped in places.
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "leed_logic_tb: stopped at %0t", $time);
    end

    // REFERENCE MODEL
    // The synchroniser is counted in rising edges seen with RST_N and EN both high.
    // The flops keep their reset values through the first two and take CODE from
    // the third on.
    int         edges_released = 0;
    logic       model_running = 1'b0;
    logic [7:0] model_code = 8'd0;

    always @(negedge RST_N or negedge EN) begin
        edges_released = 0;
        model_running = 1'b0;
    end

    always @(posedge CLK)
        if (RST_N === 1'b1 && EN === 1'b1) begin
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
                $display("mismatch at %0t: %s = %h, expected %h (model code %0d, running %b, RST_N %b, EN %b)",
                         $time, name, seen, wanted, model_code, model_running, RST_N, EN);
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

    task automatic random_codes(input int count);
        repeat (count)
            apply($random(seed));
    endtask

    // New codes from the next falling edge on, after a change between edges.
    task automatic settle(input int count);
        @(negedge CLK);
        random_codes(count);
    endtask

    task automatic wait_off_edge;
        #(1 + $unsigned($random(seed)) % (2 * HALF_PERIOD));
        while ($time % HALF_PERIOD < 3 || $time % HALF_PERIOD > HALF_PERIOD - 3)
            #1;
    endtask

    // The outputs are checked 1 ns after every change of RST_N or EN.
    task automatic set_reset(input logic level);
        RST_N = level;
        #1 check();
    endtask

    task automatic set_enable(input logic level);
        EN = level;
        #1 check();
    endtask

    task automatic pulse_reset;
        int hold;
        wait_off_edge();
        set_reset(1'b0);
        hold = $unsigned($random(seed)) % 4;
        repeat (hold) @(posedge CLK);
        wait_off_edge();
        RST_N = 1'b1;
        @(negedge CLK);
    endtask

    // MODE CHANGES
    // EN falls and rises off the clock edges while a new code arrives every period.
    task automatic drop_enable_running;
        int low_periods;
        low_periods = 1 + $unsigned($random(seed)) % 6;
        fork
            random_codes(low_periods + 4);
            begin
                wait_off_edge();
                set_enable(1'b0);
                repeat (low_periods) @(posedge CLK);
                wait_off_edge();
                set_enable(1'b1);
            end
        join
        running_drops++;
    endtask

    // EN falls and rises while RST_N is low. In every other call RST_N is released
    // first and EN last.
    task automatic raise_enable_in_reset(input logic reset_last);
        wait_off_edge();
        set_reset(1'b0);
        settle(1 + $unsigned($random(seed)) % 3);
        wait_off_edge();
        set_enable(1'b0);
        settle(1 + $unsigned($random(seed)) % 3);
        wait_off_edge();
        if (reset_last) begin
            set_enable(1'b1);
            rises_in_reset++;
        end else
            set_reset(1'b1);
        settle(2 + $unsigned($random(seed)) % 3);
        wait_off_edge();
        if (reset_last)
            set_reset(1'b1);
        else
            set_enable(1'b1);
        settle(1);
    endtask

    // EN is low for exactly one period, which spans one rising edge.
    task automatic pulse_enable_one_period;
        wait_off_edge();
        set_enable(1'b0);
        #(2 * HALF_PERIOD - 1);
        set_enable(1'b1);
        single_periods++;
        settle(1);
    endtask

    // CLK stops high or low and EN toggles one to three times while it is stopped.
    // EN may still be low when CLK restarts, and then rises with CLK running.
    task automatic toggle_enable_clock_stopped;
        logic stop_high;
        int   toggles;
        logic rise_after;
        stop_high = $random(seed);
        toggles = 1 + $unsigned($random(seed)) % 3;
        rise_after = $random(seed);
        if (stop_high)
            @(posedge CLK);
        else
            @(negedge CLK);
        clock_on = 1'b0;

        #(3 * HALF_PERIOD) check();
        for (int n = 0; n < toggles; n++) begin
            #(5 + $unsigned($random(seed)) % 400);
            set_enable(1'b0);
            stopped_falls++;
            if (n == toggles - 1 && rise_after)
                break;
            #(5 + $unsigned($random(seed)) % 400);
            set_enable(1'b1);
        end
        CODE = $random(seed);
        #(2 * HALF_PERIOD) check();

        // CLK restarts on its old grid, 30 ns before its next edge.
        #(2 * HALF_PERIOD - $time % (2 * HALF_PERIOD) + (stop_high ? HALF_PERIOD : 0) + HALF_PERIOD - 30);
        clock_on = 1'b1;
        if (rise_after) begin
            random_codes(1 + $unsigned($random(seed)) % 3);
            wait_off_edge();
            set_enable(1'b1);
        end
        settle(1);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        RST_N = 1'b0;
        EN = 1'b0;
        CODE = 8'd0;
        repeat (2) @(negedge CLK);
        EN = 1'b1;
        @(negedge CLK);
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

        // EN MODE CHANGES
        for (int n = 0; n < MODE_ROUNDS; n++) begin
            drop_enable_running();
            random_codes(2 + $unsigned($random(seed)) % 4);
            raise_enable_in_reset(n % 2 == 0);
            random_codes(2 + $unsigned($random(seed)) % 4);
            pulse_enable_one_period();
            random_codes(2 + $unsigned($random(seed)) % 4);
            toggle_enable_clock_stopped();
            random_codes(2 + $unsigned($random(seed)) % 4);
        end

        @(negedge CLK);
        #1;
        $display("EN: %0d drops at speed, %0d rises under RST_N, %0d one-period pulses, %0d falls with CLK stopped",
                 running_drops, rises_in_reset, single_periods, stopped_falls);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
