`timescale 1ns / 1ps

module larvet_ctrl_reset_tb;

    localparam int BIAS_CYCLES   = 2500;
    localparam int HEADER_CYCLES = 25;
    localparam int DRAIN_CYCLES  = 8;
    localparam int TRIM_CYCLES   = 1250;
    localparam int TRIM_WINDOW   = 1024;
    localparam int TRIM_TRIES    = 3;
    // every trim count with its waits, the wait for vbp and some margin
    localparam int CYCLES        = BIAS_CYCLES + TRIM_TRIES * (HEADER_CYCLES + TRIM_WINDOW + DRAIN_CYCLES + 4) + TRIM_CYCLES + 200;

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
    logic [1:0]  trim;
    logic [3:0]  hdr;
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

    larvet_ctrl #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .HEADER_CYCLES (HEADER_CYCLES),
        .DRAIN_CYCLES  (DRAIN_CYCLES),
        .TRIM_CYCLES   (TRIM_CYCLES),
        .TRIM_WINDOW   (TRIM_WINDOW),
        .TRIM_TRIES    (TRIM_TRIES)
    ) dut (.*);

    logic [60:0] outputs;
    assign outputs = {bias_en, trim, hdr, c, fb, fu, ndiv, div_rst, locked, lock_lost, lock_fail, cal_fail, range_fail, busy,
                      reg_rdata};

    int worst = 0;
    int checks = 0;
    int bias_edge = -1;
    int release_edge = -1;
    int edges = 0;
    int rebias_edge = -1;

    function automatic int unknown_bits(logic [60:0] value);
        int count = 0;
        for (int i = 0; i < 61; i++)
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
        if (rebias_edge < 0 && dut.state === dut.REBIAS)
            rebias_edge = edges;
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

        // inputs known except clk_div, which stays unknown, so that no trim count ever reads an edge
        en        = 1'b1;
        mode      = 4'd8;
        mode_req  = 1'b0;
        tdc_q     = 16'h00ff;
        reg_addr  = 7'd0;
        reg_wdata = 16'd0;
        reg_we    = 1'b0;
        #7 rst_n = 1'b1;
        repeat (CYCLES) begin
            @(posedge clk_ref) #1 check();
            @(negedge clk_ref) #1 check();
        end

        // the bias wait ends and the first band search releases the divider
        if (bias_edge < 0 || release_edge - bias_edge != BIAS_CYCLES + 2)
            $fatal(1, "bias wait of %0d cycles, not %0d", release_edge - bias_edge, BIAS_CYCLES + 2);

        // every trim count reads no edge, so the reset code stays after the last try
        if (rebias_edge < 0 || trim !== 2'd1)
            $fatal(1, "trim %b after the trim counts, wait for vbp from edge %0d", trim, rebias_edge);

        $display("outputs sampled %0d times", checks);
        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
