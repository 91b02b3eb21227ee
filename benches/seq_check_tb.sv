// seq_check: the sequencer inside the macro model, against the access table and a reference memory
`timescale 1ns/1ps

module seq_check_tb;

    localparam real PHASE = 2.5;
    parameter real SETUP = 1.5;
    parameter real RESET_LEAD = 1.0;
    localparam real SAMPLE = PHASE / 4;
    localparam int ACCESSES = 600;
    localparam int SECOND_RESET = 300;
    localparam int RESET_EDGES = 5;
    localparam int CYCLES = 4 * ACCESSES + 64;
    localparam int SHOWN = 20;
    localparam int unsigned SEED = 32'h1f2e3d4c;

    typedef enum int {IDLE, READ, WRITE} op_t;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic CE = 1'b0;
    logic WE = 1'b0;
    logic [3:0] A = '0;
    logic [15:0] D = '0;
    wire [15:0] Q;
    real VDD = lorgate_corner::VDD_V;
    real VSS = 0.0;

    lorgate dut (
        .CLK, .RST_N, .CE, .WE,
        .A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]),
        .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
        .D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]), .D15(D[15]),
        .Q0(Q[0]), .Q1(Q[1]), .Q2(Q[2]), .Q3(Q[3]), .Q4(Q[4]), .Q5(Q[5]), .Q6(Q[6]), .Q7(Q[7]),
        .Q8(Q[8]), .Q9(Q[9]), .Q10(Q[10]), .Q11(Q[11]), .Q12(Q[12]), .Q13(Q[13]), .Q14(Q[14]), .Q15(Q[15]),
        .VDD, .VSS
    );

    wire [4:0] outputs = {dut.seq.PRE_N, dut.seq.WLEN, dut.seq.WAEN, dut.seq.WEN, dut.seq.SAE};
    string names [5] = '{"SAE", "WEN", "WAEN", "WLEN", "PRE_N"};

    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, text);
    endtask

    // clock: rising edges from 2.5 ns, a fixed number of cycles
    initial begin
        #(PHASE);
        repeat (CYCLES) begin
            CLK = 1'b1;
            #(PHASE / 2);
            CLK = 1'b0;
            #(PHASE / 2);
        end
    end

    // stimulus side: the access set up for the next phase-0 edge
    op_t next_op = IDLE;
    logic [15:0] next_word;
    logic [3:0] next_address;
    bit next_after_reset = 0;
    realtime last_change = 0;

    // checker side, counted from our own edges
    bit released = 0;
    bit waiting_first = 0;
    bit running = 0;
    int phase = 0;
    op_t op = IDLE;
    logic [15:0] word;
    logic [3:0] address;
    bit after_reset = 0;
    realtime release_time;
    realtime phase3_time;
    realtime wlen_fall;
    bit q_checked = 0;
    logic [15:0] q_last;

    // expected {PRE_N, WLEN, WAEN, WEN, SAE} in the first (late = 0) or second half of a phase
    function automatic logic [4:0] expected(input op_t kind, input int p, input bit late);
        logic pre_n, wlen, waen, wen, sae;
        pre_n = !(kind != IDLE && (p == 0 || p == 3));
        wlen = p == 1 && (kind == WRITE || kind == READ && !late);
        waen = kind == WRITE && (p == 0 && late || p == 1 || p == 2 && !late);
        wen = kind == WRITE && p == 1;
        sae = kind == READ && p == 2;
        return {pre_n, wlen, waen, wen, sae};
    endfunction

    function automatic string op_name(input op_t kind);
        return kind == READ ? "a read" : kind == WRITE ? "a write" : "an idle access";
    endfunction

    always @(negedge RST_N) begin
        running = 0;
        waiting_first = 0;
    end

    always @(posedge RST_N) begin
        released = 1;
        waiting_first = 1;
        release_time = $realtime;
    end

    // phase bookkeeping, Q against the reference and our own input timing
    always @(posedge CLK) begin
        if (waiting_first) begin
            waiting_first = 0;
            running = 1;
            phase = 0;
            if ($realtime - release_time < 0.5)
                fail($sformatf("RST_N rose only %0.3f ns before the first CLK edge", $realtime - release_time));
        end else if (running) begin
            phase = (phase + 1) % 4;
        end

        if (running && phase == 0) begin
            if (op == READ) begin
                if (Q !== word) fail($sformatf("read of A%0d gave Q %h, expected %h", address, Q, word));
                if (after_reset && !$isunknown(Q) && Q !== word)
                    fail($sformatf("the write set up for the first edge after reset did not land at A%0d", address));
                q_checked = 1;
                q_last = Q;
            end else if (q_checked && Q !== q_last) begin
                fail($sformatf("Q moved to %h without a read, holding %h", Q, q_last));
            end
            if ($realtime - last_change < 0.5)
                fail($sformatf("inputs changed %0.3f ns before the phase-0 edge", $realtime - last_change));
            op = next_op;
            word = next_word;
            address = next_address;
            after_reset = next_after_reset;
        end
        if (running && phase == 3) phase3_time = $realtime;
    end

    // unknown outputs at every CLK edge once reset has been released
    always @(posedge CLK or negedge CLK) begin : unknowns
        int count;
        string which;
        if (released) begin
            count = 0;
            which = "";
            for (int i = 0; i < 5; i++)
                if ($isunknown(outputs[i])) begin
                    count++;
                    which = {which, " ", names[i]};
                end
            if (q_checked)
                for (int i = 0; i < 16; i++)
                    if ($isunknown(Q[i])) begin
                        count++;
                        which = {which, $sformatf(" Q%0d", i)};
                    end
            if (count > 0 && unknown_outputs < SHOWN) $display("UNKNOWN at %0.3f ns:%s", $realtime, which);
            unknown_outputs += count;
        end
    end

    // sequencer levels against the access table, in the middle of each half phase
    always @(posedge CLK or negedge CLK) begin : levels
        bit late;
        logic [4:0] want;
        string access, half;
        late = !CLK;
        #(SAMPLE);
        if (released) begin
            want = running ? expected(op, phase, late) : expected(IDLE, 0, 0);
            access = "reset";
            if (running) access = op_name(op);
            half = "first";
            if (late) half = "second";
            for (int i = 0; i < 5; i++)
                if (outputs[i] !== want[i])
                    fail($sformatf("%s is %b in the %s half of phase %0d of %s, expected %b", names[i], outputs[i],
                                   half, phase, access, want[i]));
            if (running && dut.seq.phase !== 2'(phase))
                fail($sformatf("the sequencer counts phase %0d where the access is in phase %0d", dut.seq.phase, phase));
        end
    end

    // a read's wordline must be off before SAE rises
    always @(negedge dut.seq.WLEN) wlen_fall = $realtime;
    always @(posedge dut.seq.SAE) begin
        if (dut.seq.WLEN !== 1'b0 || !($realtime > wlen_fall))
            fail("SAE rose with WLEN still high");
    end

    // reference memory and random accesses
    int unsigned state = SEED;
    logic [15:0] memory [16];
    bit written [16];
    int reads = 0, writes = 0, idles = 0, write_pairs = 0, read_backs = 0;
    op_t previous = IDLE;
    logic [3:0] last_written = 0;

    function automatic int unsigned draw(input int unsigned range);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state % range;
    endfunction

    function automatic logic [15:0] random_word();
        case (draw(10))
            0: return 16'h0000;
            1: return 16'hffff;
            default: return 16'(draw(1 << 16));
        endcase
    endfunction

    // Inputs change only here, 1.5 ns before a phase-0 edge, and a change inside an access counts as
    // a failure of the bench itself.
    task automatic apply(input op_t kind, input logic [3:0] where, input logic [15:0] data, input bit fresh);
        if (running && !(phase == 3 && $realtime - phase3_time >= 1.0))
            fail($sformatf("inputs changed in phase %0d of an access", phase));
        CE = kind != IDLE;
        WE = kind == WRITE ? 1'b1 : kind == READ ? 1'b0 : 1'(draw(2));
        A = where;
        D = data;
        last_change = $realtime;
        next_op = kind;
        next_address = where;
        next_word = kind == READ ? memory[where] : 'x;
        next_after_reset = fresh;
        if (kind == WRITE) begin
            if (previous == WRITE) write_pairs++;
            memory[where] = data;
            written[where] = 1;
            last_written = where;
            writes++;
        end else if (kind == READ) begin
            if (previous == WRITE && where == last_written) read_backs++;
            reads++;
        end else begin
            idles++;
        end
        previous = kind;
    endtask

    task automatic random_access();
        int pick;
        logic [3:0] where;
        pick = draw(100);
        if (pick < 35) begin
            apply(WRITE, 4'(draw(16)), random_word(), 0);
        end else if (pick < 75 && writes > 0) begin
            // half of the reads take the last word written
            where = last_written;
            if (draw(2)) begin
                do where = 4'(draw(16)); while (!written[where]);
            end
            apply(READ, where, 16'(draw(1 << 16)), 0);
        end else begin
            apply(IDLE, 4'(draw(16)), 16'(draw(1 << 16)), 0);
        end
    endtask

    // one access: wait out its four phases, then set up the next 1.5 ns before its phase-0 edge
    task automatic finish_access();
        repeat (4) @(posedge CLK);
        #(PHASE - SETUP);
    endtask

    // Reset, then two writes and two reads. The first write must be sampled at the first CLK edge
    // after RST_N rises and land at its own address, so each write puts a new word in a different row.
    task automatic reset_and_land();
        logic [3:0] first, second;
        logic [15:0] first_word, second_word;
        first = 4'(draw(16));
        second = 4'(first + 1 + draw(15));
        do first_word = 16'(draw(1 << 16)); while (written[first] && first_word == memory[first]);
        do second_word = 16'(draw(1 << 16));
        while (second_word == first_word || written[second] && second_word == memory[second]);

        apply(WRITE, first, first_word, 0);
        #(SETUP - RESET_LEAD);
        RST_N = 1'b1;
        finish_access();
        apply(WRITE, second, second_word, 0);
        finish_access();
        apply(READ, first, 16'(draw(1 << 16)), 1);
        finish_access();
        apply(READ, second, 16'(draw(1 << 16)), 0);
        finish_access();
    endtask

    initial begin
        // power-up reset, released 1.0 ns before the edge at 5 ns
        #(2 * PHASE - SETUP);
        reset_and_land();

        for (int k = 4; k < ACCESSES; k++) begin
            if (k == SECOND_RESET) begin
                // Reset in phase 1 of an idle access, held over five edges, so that the new
                // phase-0 edge falls on phase 3 of the count that ran before.
                apply(IDLE, 4'(draw(16)), 16'(draw(1 << 16)), 0);
                repeat (2) @(posedge CLK);
                #(0.3);
                RST_N = 1'b0;
                repeat (RESET_EDGES) @(posedge CLK);
                #(PHASE - SETUP);
                reset_and_land();
                k += 4;
            end
            random_access();
            finish_access();
        end

        // one idle access so that the last read is checked
        apply(IDLE, A, D, 0);
        finish_access();
        @(posedge CLK);

        $display("accesses: %0d reads, %0d writes, %0d idle, %0d writes after a write, %0d reads of the word just written",
                 reads, writes, idles, write_pairs, read_backs);
        if (failures > SHOWN) $display("(%0d more failures not listed)", failures - SHOWN);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seq_check finished");
        $finish;
    end

endmodule
