`timescale 1ns / 1ps

module larvet_ctrl_reset_tb;

    logic        clk_ref;
    logic        rst_n;
    logic        en;
    logic [15:0] tdc_q;
    logic        clk_div;
    logic [2:0]  hdr_preset;
    logic [3:0]  c_preset;
    logic [6:0]  fine_preset;
    logic [11:0] kp;
    logic [11:0] ki;
    logic [4:0]  ndiv_preset;
    logic        bias_en;
    logic [2:0]  hdr;
    logic [3:0]  c;
    logic [6:0]  fine;
    logic [4:0]  ndiv;
    logic        div_rst;
    logic        locked;
    logic        lock_lost;
    logic        lock_fail;

    larvet_ctrl dut (.*);

    logic [23:0] outputs;
    assign outputs = {bias_en, hdr, c, fine, ndiv, div_rst, locked, lock_lost, lock_fail};

    int worst = 0;
    int checks = 0;

    function automatic int unknown_bits(logic [23:0] value);
        int count = 0;
        for (int i = 0; i < 24; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic check();
        int count = unknown_bits(outputs);
        checks++;
        if (count > worst)
            worst = count;
    endtask

    always #10 clk_ref = (clk_ref === 1'b1) ? 1'b0 : 1'b1;

    initial begin
        {clk_ref, rst_n, en, tdc_q, clk_div, kp, ki} = 'x;

        // the presets are static settings that pass to the code outputs until the loop starts
        hdr_preset  = 3'd5;
        c_preset    = 4'd9;
        fine_preset = 7'd64;
        ndiv_preset = 5'd16;

        // reset with every other input unknown
        #3 rst_n = 1'b0;
        #1 check();
        repeat (8) begin
            @(posedge clk_ref) #1 check();
            @(negedge clk_ref) #1 check();
        end

        // inputs known except clk_div, which the loop does not use
        en          = 1'b1;
        tdc_q       = 16'h00ff;
        kp          = 12'd338;
        ki          = 12'd446;
        #7 rst_n = 1'b1;
        repeat (60) begin
            @(posedge clk_ref) #1 check();
            @(negedge clk_ref) #1 check();
        end
        if (div_rst !== 1'b0)
            $fatal(1, "div_rst was not released after reset");

        $display("outputs sampled %0d times", checks);
        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
