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
    wire  [4:0] band;
    wire  [5:0] trim, sampler_trim;
    wire  [6:0] preset;
    wire  [1:0] core_ratio, delay_select;
    wire        swallow, suppress, loop_hold, div_reset;

    nipsy_ctrl dut (
        .ref_in, .reset_n, .enable, .ratio,
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .locked, .cal_fail,
        .band, .trim, .sampler_trim, .preset, .core_ratio, .swallow, .delay_select, .suppress, .loop_hold, .div_reset,
        .early, .ref_first, .in_window, .above_preset, .div_clk
    );

    always #5000.0 ref_in = ~ref_in;

    // The divided clock starts only once the core runs
    always #4321.0 if (div_running) div_clk = ~div_clk;

    string names [13] = '{"reg_rdata", "locked", "cal_fail", "band", "trim", "sampler_trim", "preset",
                          "core_ratio", "swallow", "delay_select", "suppress", "loop_hold", "div_reset"};
    bit    unknown [13];
    int    samples = 0;
    int    div_reset_wrong = 0;

    // Record every output that reads X or Z, and a div_reset that is not at the level expected
    // (0 or 1, or 2 while enable is still passing its synchroniser)
    task automatic sample(input string when, input int expected);
        bit now [13];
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
        now[12] = $isunknown(div_reset);
        samples++;
        if (expected != 2 && div_reset !== 1'(expected)) begin
            div_reset_wrong++;
            $display("div_reset %b %s at %.3f us, expected %0d", div_reset, when, $realtime / 1.0e6, expected);
        end
        foreach (now[k])
            if (now[k] && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("unknown %s %s at %.3f us", names[k], when, $realtime / 1.0e6);
            end
    endtask

    task automatic run(input int count, input string when, input int expected);
        repeat (count) begin
            @(posedge ref_in);
            #100.0;
            sample(when, expected);
        end
    endtask

    initial begin
        int total;

        // Reset is asynchronous: outputs must be known before the first clock edge.
        // Drive it from the initial block so that the power-up X to 0 is an event.
        reset_n = 1'b0;
        #1.0;
        $display("reset asserted, no clock edge yet");
        sample("during reset before a clock", 1);
        run(4, "during reset", 1);

        reset_n = 1'b1;
        $display("reset released, enable low");
        run(20, "after reset with enable low", 1);

        div_running = 1'b1;
        enable = 1'b1;
        $display("enable high, divided clock running");
        run(3, "while enabled", 2);
        run(297, "while enabled", 0);

        reg_addr = 4'd5;
        run(4, "while reading a register", 0);

        enable = 1'b0;
        $display("enable low again");
        run(3, "after enable fell", 2);
        run(17, "after enable fell", 1);

        // Reset in the middle of a search
        enable = 1'b1;
        run(3, "while enabled again", 2);
        run(47, "while enabled again", 0);
        #1234.0 reset_n = 1'b0;
        #1.0;
        sample("on a reset between clock edges", 1);
        run(4, "during the second reset", 1);
        reset_n = 1'b1;
        run(5, "after the second reset", 2);
        run(15, "after the second reset", 0);

        total = 0;
        foreach (unknown[k])
            total += unknown[k];
        $display("samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", total);
        $display("div_reset_wrong = %0d", div_reset_wrong);
        $finish;
    end

endmodule
