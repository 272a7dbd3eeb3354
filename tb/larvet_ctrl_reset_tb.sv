`timescale 1ns / 1ps

module larvet_ctrl_reset_tb;

    localparam int BIAS_CYCLES = 2500;

    logic        clk_ref;
    logic        rst_n;
    logic        en;
    logic [3:0]  mode;
    logic        mode_req;
    logic [15:0] tdc_q;
    logic        clk_div;
    logic [6:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    logic        bias_en;
    logic [2:0]  hdr;
    logic [14:0] c;
    logic [3:0]  fb;
    logic [6:0]  fu;
    logic [4:0]  ndiv;
    logic        div_rst;
    logic        locked;
    logic        lock_lost;
    logic        lock_fail;
    logic        cal_fail;
    logic        range_fail;
    logic        busy;
    logic [15:0] reg_rdata;

    larvet_ctrl #(.BIAS_CYCLES(BIAS_CYCLES)) dut (.*);

    logic [57:0] outputs;
    assign outputs = {bias_en, hdr, c, fb, fu, ndiv, div_rst, locked, lock_lost, lock_fail, cal_fail, range_fail, busy,
                      reg_rdata};

    int worst = 0;
    int checks = 0;
    int bias_edge = -1;
    int release_edge = -1;
    int edges = 0;

    function automatic int unknown_bits(logic [57:0] value);
        int count = 0;
        for (int i = 0; i < 58; i++)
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

    always @(posedge clk_ref) begin
        edges++;
        #1;
        if (bias_edge < 0 && bias_en === 1'b1)
            bias_edge = edges;
        if (release_edge < 0 && bias_edge >= 0 && div_rst === 1'b0)
            release_edge = edges;
    end

    initial begin
        {clk_ref, rst_n, en, mode, mode_req, tdc_q, clk_div, reg_addr, reg_wdata, reg_we} = 'x;

        // reset with every other input unknown
        #3 rst_n = 1'b0;
        #1 check();
        repeat (8) begin
            @(posedge clk_ref) #1 check();
            @(negedge clk_ref) #1 check();
        end

        // inputs known except clk_div, which stays unknown so that no count is ever taken
        en        = 1'b1;
        mode      = 4'd8;
        mode_req  = 1'b0;
        tdc_q     = 16'h00ff;
        reg_addr  = 7'd0;
        reg_wdata = 16'd0;
        reg_we    = 1'b0;
        #7 rst_n = 1'b1;
        repeat (BIAS_CYCLES + 200) begin
            @(posedge clk_ref) #1 check();
            @(negedge clk_ref) #1 check();
        end

        // the bias wait ends and the first band search releases the divider
        if (bias_edge < 0 || release_edge - bias_edge != BIAS_CYCLES + 2)
            $fatal(1, "bias wait of %0d cycles, not %0d", release_edge - bias_edge, BIAS_CYCLES + 2);

        $display("outputs sampled %0d times", checks);
        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
