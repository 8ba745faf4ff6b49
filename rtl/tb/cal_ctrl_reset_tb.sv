`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

    localparam real PERIOD = 10000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cmp = 1'bx;
    logic [5:0] code;
    logic cal_en;
    logic strobe;
    logic settle;
    logic done;

    wire [9:0] outputs = {code, cal_en, strobe, settle, done};

    bit armed = 1'b0;
    string scenario = "";
    int failures = 0;
    int checks = 0;
    realtime first_unknown [0:9];

    cal_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .code(code),
        .cal_en(cal_en),
        .strobe(strobe),
        .settle(settle),
        .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic string bit_name(input int index);
        if (index >= 4) return $sformatf("code[%0d]", index - 4);
        case (index)
            3: return "cal_en";
            2: return "strobe";
            1: return "settle";
            default: return "done";
        endcase
    endfunction

    // every output bit, at every clock edge and output change while armed
    always @(outputs or clk or armed) begin
        if (armed) begin
            checks++;
            for (int index = 0; index < 10; index++)
                if ($isunknown(outputs[index]) && first_unknown[index] < 0)
                    first_unknown[index] = $realtime;
        end
    end

    task automatic start(input string name);
        scenario = name;
        for (int index = 0; index < 10; index++) first_unknown[index] = -1;
    endtask

    // one check a bit and scenario, reporting the first time that the bit was X or Z
    task automatic finish_scenario;
        for (int index = 9; index >= 0; index--) begin
            if (first_unknown[index] >= 0) begin
                failures++;
                $display("FAIL %s: %s unknown at %0.3f us", scenario, bit_name(index), first_unknown[index] / 1000.0);
            end
        end
    endtask

    // The monitor is armed 1 ns after rst_n falls, because the flops take their reset values in
    // the same time step and the outputs are unknown until then.
    task automatic assert_reset;
        rst_n = 1'b0;
        #1 armed = 1'b1;
    endtask

    task automatic release_reset;
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    task automatic restart;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        release_reset;
    endtask

    initial begin
        #(PERIOD * 2.3);

        // power-up state, reset in mid-cycle, cmp unknown through the wait
        start("power-up reset with cmp unknown");
        assert_reset;
        repeat (4) @(posedge clk);
        release_reset;
        repeat (20) @(posedge clk);
        #(PERIOD / 2) cmp = 1'b1;
        repeat (40) @(posedge clk);
        finish_scenario;

        // reset on a rising edge in mid-search, cmp unknown from that edge through the wait
        start("reset on a clock edge in mid-search");
        cmp = 1'b0;
        restart;
        repeat (30) @(posedge clk);
        cmp = 1'bx;
        assert_reset;
        repeat (4) @(posedge clk);
        release_reset;
        repeat (20) @(posedge clk);
        #(PERIOD / 2) cmp = 1'b0;
        repeat (40) @(posedge clk);
        finish_scenario;

        // cmp unknown at a decision leaves the code unknown until the reset, which must clear it
        start("reset after an unknown decision");
        armed = 1'b0;
        cmp = 1'bx;
        restart;
        repeat (30) @(posedge clk);
        #(PERIOD / 3);
        assert_reset;
        repeat (4) @(posedge clk);
        release_reset;
        repeat (20) @(posedge clk);
        #(PERIOD / 2) cmp = 1'b1;
        repeat (40) @(posedge clk);
        finish_scenario;

        // reset after done, cmp unknown
        start("reset after done with cmp unknown");
        cmp = 1'bx;
        #(PERIOD / 3);
        assert_reset;
        repeat (4) @(posedge clk);
        release_reset;
        repeat (10) @(posedge clk);
        finish_scenario;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
