// Thermometer decoder and retiming flops for the LEED switch pairs.
module leed_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [7:0]  CODE,
    output logic [63:1] T,
    output logic [63:1] TB,
    output logic [1:0]  B,
    output logic [1:0]  BB
);

    // RESET SYNCHRONISER
    // EN low clears the synchroniser as RST_N low does, so the switch lines hold code 0 and
    // take CODE again from the third rising CLK edge after both inputs are high.
    logic       reset_n;     // synchroniser reset, low while RST_N or EN is low
    logic [1:0] reset_sync;  // reset_sync[1] is the line flops' reset

    assign reset_n = RST_N & EN;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // DECODE
    logic [5:0]  level;
    logic [63:1] thermometer;

    assign level = CODE[7:2];

    always_comb
        for (int k = 1; k <= 63; k++)
            thermometer[k] = (level >= 6'(k));

    // RETIMING FLOPS
    // TB and BB have their own set flops so that both sides of a switch pair
    // leave the same clock edge with no inverter delay between them.
    always_ff @(posedge CLK or negedge reset_sync[1])
        if (!reset_sync[1]) begin
            T  <= '0;
            TB <= '1;
            B  <= '0;
            BB <= '1;
        end else begin
            T  <= thermometer;
            TB <= ~thermometer;
            B  <= CODE[1:0];
            BB <= ~CODE[1:0];
        end

endmodule
