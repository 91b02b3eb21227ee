// lorgate access sequencer.
// A two-bit phase counter runs on the rising edges of the 400 MHz phase clock CLK, and each access
// fills one count of four phases. CE and WE are sampled on the phase-0 edge, and every output is
// the Q of its own flop, so no output can glitch. WAEN is the one output clocked on the falling
// edge: it rises in the middle of phase 0 and falls in the middle of phase 2, after the wordline
// is off. On a read the WLEN flop is also cleared at the falling edge in phase 1, so that the
// wordline is off before SAE fires the sense latches at the phase-2 edge. With CE low nothing
// fires and PRE_N stays high, so the bitlines float (retention).
//
// Reset: RST_N is asynchronous and active low, and leaves every output in the retention state.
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
    output logic SAE
);

    logic [1:0] phase;
    logic       active;
    logic       write;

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
            WEN   <= 1'b0;
            SAE   <= 1'b0;
        end else begin
            case (phase)
                2'd3: PRE_N <= !CE;
                2'd2: PRE_N <= !active;
                default: PRE_N <= 1'b1;
            endcase
            WEN <= (phase == 2'd0) && write;
            SAE <= (phase == 2'd1) && active && !write;
        end
    end

    // read wordline off, low from the falling edge in phase 1 to the one in phase 2, and in reset
    logic read_off_n;
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) read_off_n <= 1'b0;
        else        read_off_n <= !((phase == 2'd1) && active && !write);
    end

    // WLEN is set at the phase-1 edge and cleared by read_off_n, so a read's wordline ends half a
    // phase early. read_off_n is a flop output and moves only at falling edges, so the clear can't
    // glitch. It is back high 1.25 ns before the phase-3 edge, where the flop samples 0 anyway, and
    // after reset it rises at the falling edge in phase 0, at least 1.25 ns before WLEN is set.
    always_ff @(posedge CLK or negedge read_off_n) begin
        if (!read_off_n) WLEN <= 1'b0;
        else             WLEN <= (phase == 2'd0) && active;
    end

    // row-supply assist, on the falling edges of phases 0 and 2
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) WAEN <= 1'b0;
        else        WAEN <= (phase == 2'd0 || phase == 2'd1) && write;
    end

endmodule
