// lorgate access sequencer.
// A two-bit Gray-code counter on the rising edges of the 400 MHz phase clock CLK counts the four
// phases of an access, and CE and WE are sampled on the phase-0 edge into flops that hold the access.
// PRE_N and WLEN, which order the precharge and the wordline, come from flops of their own, WEN and
// RDEN are decoded, and WAEN is the OR of a rising-edge flop (phase 0) and a falling-edge flop
// (middle of phase 0 to middle of phase 2), so that the row supply has fallen before the wordline
// rises and is back once it is off. With CE low
// nothing fires, PRE_N stays high so the bitlines float, and BIAS turns the array header off so that
// the row supplies rest at the retention bias.
//
// No output can glitch. Every CLK edge changes one counter bit, and the access flops change only at
// the phase-0 edge, where WLEN and phase[0] are low before and after and hold WEN and RDEN off.
//
// Reset: RST_N is asynchronous and active low, and leaves every output in the retention state
// (BIAS high). The counter resets to phase 3, so the first rising CLK edge after RST_N goes high is a
// phase-0 edge and samples CE and WE. RST_N must rise at least 0.5 ns before that edge (the flop's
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

    // Gray-code phases
    localparam logic [1:0] PHASE0 = 2'b00;
    localparam logic [1:0] PHASE1 = 2'b01;
    localparam logic [1:0] PHASE2 = 2'b11;
    localparam logic [1:0] PHASE3 = 2'b10;

    // Each flop takes about 0.03 pJ on every CLK cycle, steady data or not (the kit's typical
    // Liberty), so only the outputs whose timing orders the read come from flops of their own.
    logic [1:0] phase;
    logic       write;
    logic       active;
    logic       assist_early;
    logic       assist_late;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) phase <= PHASE3;
        else        phase <= {phase[0], !phase[1]};
    end

    // the access, sampled at the phase-0 edge
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            BIAS  <= 1'b1;
            write <= 1'b0;
        end else if (phase == PHASE3) begin
            BIAS  <= !CE;
            write <= CE && WE;
        end
    end

    assign active = !BIAS;

    // precharge in phases 0 and 3 of an access, wordline enable in phase 1
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            PRE_N <= 1'b1;
            WLEN  <= 1'b0;
        end else begin
            case (phase)
                PHASE3:  PRE_N <= !CE;
                PHASE2:  PRE_N <= !active;
                default: PRE_N <= 1'b1;
            endcase
            WLEN <= active && phase == PHASE0;
        end
    end

    // phase decode: phase[0] is high in phases 1 and 2
    assign WEN  = WLEN && write;
    assign RDEN = active && !write && phase[0];

    // row-supply assist: phase 0 from its rising edge, then the falling edges of phases 0 and 2
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) assist_early <= 1'b0;
        else        assist_early <= phase == PHASE3 && CE && WE;
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) assist_late <= 1'b0;
        else        assist_late <= !phase[1] && write;
    end

    assign WAEN = assist_early || assist_late;

endmodule
