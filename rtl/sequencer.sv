// lorgate access sequencer.
// A two-bit phase counter runs on the rising edges of the 400 MHz phase clock CLK, and each access
// fills one count of four phases. CE and WE are sampled on the phase-0 edge, and every output but
// WAEN is the Q of its own flop, so no output can glitch. The read's end is not timed here: RDEN opens the
// read window from the phase-1 edge to the phase-3 edge, and the replica column in the macro closes
// the wordline and fires the sense latches inside it. WAEN rises with the phase-0 edge, so that the
// row supply has fallen by the time the wordline rises, and falls in the middle of phase 2, after the
// wordline is off. It is the OR of a rising-edge flop (phase 0) and a falling-edge flop (middle of
// phase 0 to middle of phase 2), which overlap, so it cannot glitch. With CE low nothing fires and
// PRE_N stays high, so the bitlines float (retention). BIAS is high for every count whose phase-0
// edge found CE low, which turns the array header off so that the row supplies rest at the
// retention bias. It falls with the phase-0 edge of an access, a phase before the wordline rises.
//
// Reset: RST_N is asynchronous and active low, and leaves every output in the retention state
// (BIAS high).
// The counter resets to phase 3, so the first rising CLK edge after RST_N goes high is a phase-0
// edge and samples CE and WE. RST_N must rise at least 0.5 ns before that edge (the flop's
// recovery time, about 0.2 ns at 1.08 V, plus margin).

module sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic CE,
    input  logic WE,
    output logic PRE_N,
    output logic WLEN,
    output logic WAEN,
    output logic WEN,
    output logic RDEN,
    output logic BIAS
);

    logic [1:0] phase;
    logic       active;
    logic       write;
    logic       assist_early;
    logic       assist_late;

    // phase counter and the sampled request
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase  <= 2'd3;
            active <= 1'b0;
            write  <= 1'b0;
        end else begin
            phase <= phase + 2'd1;
            if (phase == 2'd3) begin
                active <= CE;
                write  <= CE & WE;
            end
        end
    end

    // rising-edge outputs, each set for the phase that the edge starts
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            PRE_N <= 1'b1;
            WLEN  <= 1'b0;
            WEN   <= 1'b0;
            RDEN  <= 1'b0;
        end else begin
            case (phase)
                2'd3: PRE_N <= !CE;
                2'd2: PRE_N <= !active;
                default: PRE_N <= 1'b1;
            endcase
            WLEN <= (phase == 2'd0) && active;
            WEN  <= (phase == 2'd0) && write;
            RDEN <= (phase == 2'd0 || phase == 2'd1) && active && !write;
        end
    end

    // row-supply assist: phase 0 from its rising edge, then the falling edges of phases 0 and 2
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) assist_early <= 1'b0;
        else        assist_early <= (phase == 2'd3) && CE && WE;
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) assist_late <= 1'b0;
        else        assist_late <= (phase == 2'd0 || phase == 2'd1) && write;
    end

    assign WAEN = assist_early || assist_late;

    // retention bias: set for the count that a phase-0 edge starts with CE low
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)              BIAS <= 1'b1;
        else if (phase == 2'd3)  BIAS <= !CE;
    end

endmodule
