`timescale 1ns / 1ps

// Testbench of the model: runs the accesses of plan.txt with the transistor benches' timing. It prints
// every Q event as "q BIT VALUE TIME_NS", every wordline edge as "wl VALUE TIME_NS", every sense as
// "sense TIME_NS SPLIT_V", and the bitline split in the probe window as "split TIME_NS SPLIT_V".

module model_tb;

    logic clk = 1'b0, rst_n = 1'b0, ce = 1'b0, we = 1'b0;
    logic [3:0] address = '0;
    logic [15:0] data = '0;
    wire [15:0] q;
    real vdd = lorgate_corner::VDD_V;
    real vss = 0.0;

    lorgate dut (
        .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we),
        .A0(address[0]), .A1(address[1]), .A2(address[2]), .A3(address[3]),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]), .D4(data[4]), .D5(data[5]),
        .D6(data[6]), .D7(data[7]), .D8(data[8]), .D9(data[9]), .D10(data[10]), .D11(data[11]),
        .D12(data[12]), .D13(data[13]), .D14(data[14]), .D15(data[15]),
        .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
        .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]),
        .Q15(q[15]),
        .VDD(vdd), .VSS(vss)
    );

    // Q events
    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : watch
        always @(q[bit_index]) $display("q %0d %b %.4f", bit_index, q[bit_index], $realtime);
    end

    always @(dut.wl) $display("wl %b %.4f", dut.wl, $realtime);

    always @(dut.sensed) $display("sense %.4f %.6f", $realtime, dut.sensed_split);

    // plan: phase, first phase-0 edge, input setup, reset release, stop, and the probe window's start,
    // end and step in ns, then the accesses as "op address data" with op 0 idle, 1 read, 2 write
    real phase, first_edge, setup, release_time, stop, probe_start, probe_stop, probe_step;
    int count, op, word_address, word_data, file, items;
    int ops [$], addresses [$], words [$];

    initial begin
        file = $fopen("plan.txt", "r");
        if (file == 0) $fatal(1, "plan.txt: no such file");
        items = $fscanf(file, "%f %f %f %f %f %f %f %f %d\n", phase, first_edge, setup, release_time, stop,
                        probe_start, probe_stop, probe_step, count);
        if (items != 9 || probe_step <= 0.0) $fatal(1, "plan.txt: garbled header");
        repeat (count) begin
            items = $fscanf(file, "%d %d %d\n", op, word_address, word_data);
            if (items != 3) $fatal(1, "plan.txt: garbled access");
            ops.push_back(op);
            addresses.push_back(word_address);
            words.push_back(word_data);
        end
        $fclose(file);

        fork
            // clock: rising edges at every multiple of the phase
            forever begin
                #(phase / 2) clk = 1'b0;
                #(phase / 2) clk = 1'b1;
            end

            #(release_time) rst_n = 1'b1;

            // the bitline split through the probe window
            begin
                #(probe_start);
                while ($realtime <= probe_stop + probe_step / 2) begin
                    $display("split %.4f %.6f", $realtime, dut.bitline_split());
                    #(probe_step);
                end
            end

            // inputs move setup before each phase-0 edge; an idle access keeps address and data
            for (int index = 0; index < count; index++) begin
                #(first_edge + index * 4 * phase - setup - $realtime);
                ce = ops[index] != 0;
                we = ops[index] == 2;
                if (ops[index] != 0) begin
                    address = addresses[index];
                    data = words[index];
                end
            end

            begin
                #(stop);
                $display("done %.4f", $realtime);
                $finish;
            end
        join
    end

endmodule
