`timescale 1ns / 1ps

// lorgate real-number model.
// The sequencer is the RTL itself. What follows its outputs is modelled with the delays and levels of
// the package lorgate_corner, which the model bench writes from block runs at one corner. A read
// splits the bitlines by the cell's read current over the bitline capacitance for as long as the
// wordline is on, and the sense latch then decides in a time that grows with the log of the inverse
// split. A write lands when the wordline and the write drivers overlap for the cell's write time.

module lorgate
    import lorgate_corner::*;
(
    input  logic CLK,
    input  logic RST_N,
    input  logic CE,
    input  logic WE,
    input  logic A0, A1, A2, A3,
    input  logic D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15,
    output logic Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9, Q10, Q11, Q12, Q13, Q14, Q15,
    input  real  VDD,
    input  real  VSS
);

    localparam int WORDS = 16;
    localparam int BITS = 16;

    logic pre_n, wlen, waen, wen, sae;

    sequencer seq (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE),
        .PRE_N(pre_n), .WLEN(wlen), .WAEN(waen), .WEN(wen), .SAE(sae)
    );

    wire [3:0] address = {A3, A2, A1, A0};
    wire [BITS-1:0] data = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
    logic [BITS-1:0] q = 'x;
    assign {Q15, Q14, Q13, Q12, Q11, Q10, Q9, Q8, Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = q;

    logic [BITS-1:0] memory [WORDS];
    logic [3:0] row;

    // supply against the corner's
    // The parameters hold at the corner's supply only, so any other level leaves Q unknown.
    wire supply_ok = (VDD - VSS > VDD_V - 0.01) && (VDD - VSS < VDD_V + 0.01);

    // control edges at the array
    // The sequencer's outputs move at the CLK edge in zero time, and each parameter runs from that
    // edge to the signal at the array. A write's wordline falls at a rising edge and a read's at a
    // falling one; both take the read's delay.
    logic wl = 1'b0, wa = 1'b0, write_drivers = 1'b0, sense = 1'b0;
    always @(wlen) wl <= #(wlen ? T_WL_ON_NS : T_WL_OFF_NS) wlen;
    always @(waen) wa <= #(waen ? T_WA_ON_NS : T_WA_OFF_NS) waen;
    always @(wen) write_drivers <= #(wen ? T_WEN_ON_NS : T_WEN_OFF_NS) wen;
    always @(sae) sense <= #(T_SAE_NS) sae;

    // row supply
    // VDDR of the selected row drops to the clamp's level while WA is high.
    real vddr [WORDS];
    initial foreach (vddr[index]) vddr[index] = VDD_V;
    always @(wa) vddr[address] = wa ? VDDR_ASSIST_V : VDD - VSS;

    // bitline split
    real wl_rise = 0.0;
    real split = 0.0;

    function automatic real split_after(input real time_on);
        real volts;
        volts = I_READ_UA * time_on / C_BL_FF;
        return volts < VDD - VSS ? volts : VDD - VSS;
    endfunction

    always @(negedge pre_n) split = 0.0;

    always @(posedge wl) begin
        row = address;
        wl_rise = $realtime;
        split = 0.0;
    end

    always @(negedge wl) split = split_after($realtime - wl_rise);

    // write
    wire writing = wl && write_drivers;
    real write_start = 0.0;

    always @(posedge writing) write_start = $realtime;

    always @(negedge writing) begin
        if ($realtime - write_start >= T_WRITE_NS && supply_ok)
            memory[row] = data;
        else
            memory[row] = 'x;
    end

    // sense latch
    // The split that each SAE edge saw is kept in sensed_split, and the event sensed marks the edge.
    real sensed_split = 0.0;
    event sensed;

    // t = T_SAT + TAU ln(1 + S_REF / split), fitted to the latch run for each direction of Q
    function automatic real decision(input real volts, input logic rising);
        if (rising)
            return T_SAT_RISE_NS + TAU_RISE_NS * $ln(1.0 + S_REF_RISE_V / volts);
        return T_SAT_FALL_NS + TAU_FALL_NS * $ln(1.0 + S_REF_FALL_V / volts);
    endfunction

    always @(posedge sense) begin
        logic [BITS-1:0] word;
        real volts;

        word = memory[row];
        volts = wl ? split_after($realtime - wl_rise) : split;
        if (wl)
            $display("lorgate model: SAE at %.3f ns while WL%0d is on (read disturb)", $realtime, row);
        if (wl || volts < SPLIT_MIN_V || !supply_ok)
            word = 'x;
        sensed_split = volts;
        -> sensed;

        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            if (word[bit_index] === 1'bx)
                q[bit_index] <= 1'bx;
            else if (word[bit_index] !== q[bit_index])
                q[bit_index] <= #(decision(volts, word[bit_index])) word[bit_index];
        end
    end

endmodule
