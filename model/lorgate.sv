`timescale 1ns / 1ps

// lorgate real-number model.
// The sequencer is the RTL itself, and what follows its outputs is modelled with the delays and
// levels of the package lorgate_corner, which the model bench writes from block runs at one corner.
// On a read the replica bitline falls at the replica cells' read current over its capacitance, and
// once it reaches the trip level the wordline closes and SAE fires after the replica wordline is low,
// while the read bitlines split at the cell's read current over their capacitance. A write lands
// when the wordline and the write drivers overlap for the cell's write time, the assisted one while
// the row supply is lowered.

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

    logic pre_n, wlen, waen, wen, rden, bias;

    // BIAS only moves the row supplies between VDD and the retention bias, and the rows are back at
    // VDD within phase 0 (rowhold bench), so the model keeps no state for it
    sequencer seq (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE),
        .PRE_N(pre_n), .WLEN(wlen), .WAEN(waen), .WEN(wen), .RDEN(rden), .BIAS(bias)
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
    // The sequencer's outputs move at the CLK edge in zero time. Each delay runs from that edge, or
    // from the replica bitline passing the trip level, to the signal at the array.
    logic wl = 1'b0, rwl = 1'b0, wa = 1'b0, write_drivers = 1'b0, sense = 1'b0;
    logic trip = 1'b0;
    wire read_done = rden && trip;
    wire fire = rden && trip && !rwl;

    always @(posedge wlen) begin
        wl <= #(T_WL_ON_NS) 1'b1;
        rwl <= #(T_RWL_ON_NS) 1'b1;
    end

    always @(negedge wlen) begin
        wl <= #(T_WL_OFF_NS) 1'b0;
        rwl <= #(T_RWL_OFF_NS) 1'b0;
    end

    always @(posedge read_done) begin
        wl <= #(T_TRIP_WL_OFF_NS) 1'b0;
        rwl <= #(T_TRIP_RWL_OFF_NS) 1'b0;
    end

    always @(posedge fire) sense <= #(T_RWL_SAE_NS) 1'b1;
    always @(negedge fire) sense <= #(T_SAE_OFF_NS) 1'b0;

    always @(waen) wa <= #(waen ? T_WA_ON_NS : T_WA_OFF_NS) waen;
    always @(wen) write_drivers <= #(wen ? T_WEN_ON_NS : T_WEN_OFF_NS) wen;

    // replica bitline
    // The cells on a wordline draw their read current from T_CELL_ON_NS after it rises through VDD/2
    // until it falls. RBL keeps what it has lost until the precharge. Each RWL pulse schedules the
    // trip for when the fall would reach the trip level, and the trip holds only if that pulse is
    // still on by then.
    localparam real RBL_SLEW = REPLICA_CELLS * I_READ_UA / C_RBL_FF;
    real rbl_drop = 0.0;
    real rwl_rise = 0.0;
    int rwl_pulse = 0;
    int trip_due = 0;

    function automatic real conducting(input real since_rise);
        return since_rise > T_CELL_ON_NS ? since_rise - T_CELL_ON_NS : 0.0;
    endfunction

    function automatic real trip_delay();
        real delay;
        delay = T_CELL_ON_NS + (VDD_V - V_TRIP_V - rbl_drop) / RBL_SLEW;
        return delay > 0.0 ? delay : 0.0;
    endfunction

    always @(posedge rwl) begin
        rwl_rise = $realtime;
        rwl_pulse++;
        if (!trip) trip_due <= #(trip_delay()) rwl_pulse;
    end

    always @(negedge rwl) rbl_drop += RBL_SLEW * conducting($realtime - rwl_rise);

    always @(trip_due) if (rwl && trip_due == rwl_pulse) trip = 1'b1;

    always @(negedge pre_n) begin
        rbl_drop = 0.0;
        trip = 1'b0;
    end

    // row supply
    // VDDR of the selected row drops to the clamp's level while WA is high.
    real vddr [WORDS];
    initial foreach (vddr[index]) vddr[index] = VDD_V;
    always @(wa) vddr[address] = wa ? VDDR_ASSIST_V : VDD - VSS;

    // bitline split
    // The read cells pull their bitlines down at I_READ_UA over C_BL_FF while they conduct, and the
    // split holds once the wordline is off. A bitline can't fall below VSS.
    real wl_rise = 0.0;
    real split = 0.0;

    function automatic real limited(input real volts);
        return volts < VDD - VSS ? volts : VDD - VSS;
    endfunction

    function automatic real bitline_split();
        return wl ? limited(split + I_READ_UA * conducting($realtime - wl_rise) / C_BL_FF) : split;
    endfunction

    always @(negedge pre_n) split = 0.0;

    always @(posedge wl) begin
        row = address;
        wl_rise = $realtime;
    end

    always @(negedge wl) split = limited(split + I_READ_UA * conducting($realtime - wl_rise) / C_BL_FF);

    // write
    wire writing = wl && write_drivers;
    real write_start = 0.0;
    logic assisted = 1'b0;

    always @(posedge writing) begin
        write_start = $realtime;
        assisted = vddr[address] < VDD - VSS;
    end

    always @(negedge writing) begin
        real needed;
        needed = assisted && vddr[row] < VDD - VSS ? T_WRITE_ASSIST_NS : T_WRITE_NS;
        if ($realtime - write_start >= needed && supply_ok)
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
        volts = bitline_split();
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
