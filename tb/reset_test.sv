// NIPSY controller reset test

`timescale 1ps/1fs

module reset_test;

    logic       ref_in = 1'b0;
    logic       div_clk = 1'b0;
    logic       reset_n;
    logic       enable = 1'b0;
    logic [1:0] ratio = 2'd2;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_write = 1'b0;
    logic       early = 1'b0;
    logic       ref_first = 1'b0;
    logic       in_window = 1'b0;
    logic       above_preset = 1'b0;
    bit         div_running = 1'b0;

    wire  [7:0] reg_rdata;
    wire        locked, cal_fail;
    wire  [3:0] band;
    wire  [5:0] trim, sampler_trim;
    wire  [6:0] preset;
    wire  [1:0] core_ratio, delay_select;
    wire        swallow, suppress, loop_hold;

    nipsy_ctrl dut (
        .ref_in, .reset_n, .enable, .ratio,
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .locked, .cal_fail,
        .band, .trim, .sampler_trim, .preset, .core_ratio, .swallow, .delay_select, .suppress, .loop_hold,
        .early, .ref_first, .in_window, .above_preset, .div_clk
    );

    always #5000.0 ref_in = ~ref_in;

    // The divided clock starts only once the core runs
    always #4321.0 if (div_running) div_clk = ~div_clk;

    string names [12] = '{"reg_rdata", "locked", "cal_fail", "band", "trim", "sampler_trim", "preset",
                          "core_ratio", "swallow", "delay_select", "suppress", "loop_hold"};
    bit    unknown [12];
    int    samples = 0;

    // Record every output that reads X or Z
    task automatic sample(input string when);
        bit now [12];
        now[0]  = $isunknown(reg_rdata);
        now[1]  = $isunknown(locked);
        now[2]  = $isunknown(cal_fail);
        now[3]  = $isunknown(band);
        now[4]  = $isunknown(trim);
        now[5]  = $isunknown(sampler_trim);
        now[6]  = $isunknown(preset);
        now[7]  = $isunknown(core_ratio);
        now[8]  = $isunknown(swallow);
        now[9]  = $isunknown(delay_select);
        now[10] = $isunknown(suppress);
        now[11] = $isunknown(loop_hold);
        samples++;
        foreach (now[k])
            if (now[k] && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("unknown %s %s at %.3f us", names[k], when, $realtime / 1.0e6);
            end
    endtask

    task automatic run(input int count, input string when);
        repeat (count) begin
            @(posedge ref_in);
            #100.0;
            sample(when);
        end
    endtask

    initial begin
        int total;

        // Reset is asynchronous: outputs must be known before the first clock edge.
        // Drive it from the initial block so that the power-up X to 0 is an event.
        reset_n = 1'b0;
        #1.0;
        $display("reset asserted, no clock edge yet");
        sample("during reset before a clock");
        run(4, "during reset");

        reset_n = 1'b1;
        $display("reset released, enable low");
        run(20, "after reset with enable low");

        div_running = 1'b1;
        enable = 1'b1;
        $display("enable high, divided clock running");
        run(300, "while enabled");

        reg_addr = 4'd5;
        run(4, "while reading a register");

        enable = 1'b0;
        $display("enable low again");
        run(20, "after enable fell");

        // Reset in the middle of a search
        enable = 1'b1;
        run(50, "while enabled again");
        #1234.0 reset_n = 1'b0;
        #1.0;
        sample("on a reset between clock edges");
        run(4, "during the second reset");
        reset_n = 1'b1;
        run(20, "after the second reset");

        total = 0;
        foreach (unknown[k])
            total += unknown[k];
        $display("samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", total);
        $finish;
    end

endmodule
