// seq_check: the sequencer inside the macro model, against the access table and a reference memory
`timescale 1ns/1ps

module seq_check_tb;

    localparam real PHASE = 2.5;
    parameter real SETUP = 1.5;
    parameter real RESET_LEAD = 1.0;
    localparam real SAMPLE = PHASE / 4;
    localparam real RESET_FALL = 0.5;
    localparam real CLOCK_START = 10.0;
    localparam int ACCESSES = 600;
    localparam int SECOND_RESET = 300;
    localparam int RESET_EDGES = 5;
    localparam int CYCLES = 4 * ACCESSES + 64;
    localparam int SHOWN = 20;
    localparam int unsigned SEED = 32'h1f2e3d4c;

    typedef enum int {IDLE, READ, WRITE} op_t;

    logic CLK = 1'b0;
    logic RST_N;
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

    localparam int OUTPUTS = 6;
    wire [OUTPUTS-1:0] outputs = {dut.seq.BIAS, dut.seq.PRE_N, dut.seq.WLEN, dut.seq.WAEN, dut.seq.WEN, dut.seq.RDEN};
    string names [OUTPUTS] = '{"RDEN", "WEN", "WAEN", "WLEN", "PRE_N", "BIAS"};

    // unknown_outputs is the reset figure. It counts the sequencer outputs and Q bits that are unknown
    // at a CLK edge with RST_N high, and every sequencer output that is off the retention state
    // (unknown included) at a sample with RST_N low.
    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, text);
    endtask

    // clock: stopped for the first stretch of reset, then a fixed number of cycles
    initial begin
        #(CLOCK_START);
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
    realtime access_start;
    realtime wl_fall = 0;
    bit sensed = 0;
    bit q_checked = 0;
    logic [15:0] q_last;

    // expected {BIAS, PRE_N, WLEN, WAEN, WEN, RDEN} in the first (late = 0) or second half of a phase
    function automatic logic [OUTPUTS-1:0] expected(input op_t kind, input int p, input bit late);
        logic bias, pre_n, wlen, waen, wen, rden;
        bias = kind == IDLE;
        pre_n = !(kind != IDLE && (p == 0 || p == 3));
        wlen = kind != IDLE && p == 1;
        waen = kind == WRITE && (p == 0 || p == 1 || p == 2 && !late);
        wen = kind == WRITE && p == 1;
        rden = kind == READ && (p == 1 || p == 2);
        return {bias, pre_n, wlen, waen, wen, rden};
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
            if (op == READ && !sensed) fail($sformatf("SAE did not rise in the read of A%0d", address));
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
            access_start = $realtime;
            sensed = 0;
        end
        if (running && phase == 3) phase3_time = $realtime;
    end

    // unknown outputs at every CLK edge out of reset
    always @(posedge CLK or negedge CLK) begin : unknowns
        int count;
        string which;
        if (released && RST_N === 1'b1) begin
            count = 0;
            which = "";
            for (int i = 0; i < OUTPUTS; i++)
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
        logic [OUTPUTS-1:0] want;
        string access, half;
        late = !CLK;
        #(SAMPLE);
        if (released && RST_N === 1'b1) begin
            want = running ? expected(op, phase, late) : expected(IDLE, 0, 0);
            access = "reset";
            if (running) access = op_name(op);
            half = "first";
            if (late) half = "second";
            for (int i = 0; i < OUTPUTS; i++)
                if (outputs[i] !== want[i])
                    fail($sformatf("%s is %b in the %s half of phase %0d of %s, expected %b", names[i], outputs[i],
                                   half, phase, access, want[i]));
            // the sequencer counts in Gray code
            if (running && dut.seq.phase !== 2'(phase ^ (phase >> 1)))
                fail($sformatf("the sequencer counts %b where the access is in phase %0d", dut.seq.phase, phase));
        end
    end

    // retention state in reset
    // The samples run on their own grid, a quarter phase apart and clear of the CLK edges, because the
    // clock is stopped for the first stretch of reset.
    bit clock_started = 0;
    int reset_samples = 0, early_samples = 0, run_samples = 0, reset_misses = 0;

    always @(posedge CLK) clock_started = 1;

    initial begin : retention
        logic [OUTPUTS-1:0] want;
        want = expected(IDLE, 0, 0);
        #(PHASE / 8);
        forever begin
            if (RST_N === 1'b0) begin
                reset_samples++;
                if (!clock_started) early_samples++;
                if (released) run_samples++;
                for (int i = 0; i < OUTPUTS; i++)
                    if (outputs[i] !== want[i]) begin
                        if (reset_misses < SHOWN)
                            $display("RESET at %0.3f ns: %s is %b in reset, expected %b", $realtime, names[i],
                                     outputs[i], want[i]);
                        reset_misses++;
                        unknown_outputs++;
                    end
            end
            #(PHASE / 4);
        end
    end

    // every read's wordline off at the array before SAE reaches the latches
    always @(negedge dut.wl) wl_fall = $realtime;
    always @(posedge dut.sense) begin
        if (!running || op != READ)
            fail("SAE rose outside a read");
        else if (dut.wl !== 1'b0 || wl_fall <= access_start)
            fail($sformatf("SAE rose with the wordline of A%0d still on", address));
        sensed = 1;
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

    // Release, then two writes and two reads. The first write must be sampled at the first CLK edge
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

    initial begin : stimulus
        logic [3:0] cut;

        // Power-up reset. RST_N starts unknown so that its fall is an edge for every asynchronous
        // reset, and CLK stays low until CLOCK_START. The release comes RESET_LEAD before the third
        // CLK edge.
        #(RESET_FALL);
        RST_N = 1'b0;
        #(CLOCK_START + 2 * PHASE - SETUP - RESET_FALL);
        reset_and_land();

        for (int k = 4; k < ACCESSES; k++) begin
            if (k == SECOND_RESET) begin
                // Reset 0.3 ns into phase 1 of a write, with WLEN, WAEN and WEN high, held over five
                // edges so that the new phase-0 edge falls on phase 3 of the count that ran before.
                // The cut write leaves its word unknown.
                cut = 4'(draw(16));
                apply(WRITE, cut, random_word(), 0);
                memory[cut] = 'x;
                written[cut] = 0;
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

        // a reset stretch without samples is a miss, since the check did not run
        if (early_samples == 0) begin
            $display("RESET: no sample of the outputs before CLK started");
            unknown_outputs++;
        end
        if (run_samples == 0) begin
            $display("RESET: no sample of the outputs in the reset during the run");
            unknown_outputs++;
        end

        $display("accesses: %0d reads, %0d writes, %0d idle, %0d writes after a write, %0d reads of the word just written",
                 reads, writes, idles, write_pairs, read_backs);
        $display("reset: %0d samples in reset, %0d before CLK started and %0d during the run, %0d outputs off the retention state",
                 reset_samples, early_samples, run_samples, reset_misses);
        if (failures > SHOWN) $display("(%0d more failures not listed)", failures - SHOWN);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seq_check finished");
        $finish;
    end

endmodule
