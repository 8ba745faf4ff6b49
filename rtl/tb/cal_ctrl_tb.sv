`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real PERIOD = 10000.0;
    localparam int LAST_EDGE = 60;

    // sequence, in rising clock edges after rst_n is released
    localparam int FIRST_TRIAL = 24;
    localparam int FINAL_CODE = 36;
    localparam int CAL_OFF = 38;
    localparam int DONE_EDGE = 42;

    // ladder: a 1 Mohm reference lands near code 22
    localparam real BASE_OHM = 730e3;
    localparam real LSB_OHM = 12.5e3;

    // output fields of a sample, {code, cal_en, strobe, settle, done}
    localparam logic [9:0] CODE_FIELD = 10'h3f0;
    localparam logic [9:0] CAL_EN_FIELD = 10'h008;
    localparam logic [9:0] STROBE_FIELD = 10'h004;
    localparam logic [9:0] SETTLE_FIELD = 10'h002;
    localparam logic [9:0] DONE_FIELD = 10'h001;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cmp = 1'bx;
    logic [5:0] code;
    logic cal_en;
    logic strobe;
    logic settle;
    logic done;

    real reference_ohm = 1e6;
    int failures = 0;
    int checks = 0;
    logic [9:0] sample_at [0:LAST_EDGE];

    wire [9:0] outputs = {code, cal_en, strobe, settle, done};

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

    // replica and comparator
    // The reference current also flows through the on-chip half-LSB segment, so the comparator sees
    // the reference plus half an LSB and the search rounds. Its output is valid only while strobe is
    // high and X otherwise, so a decision taken at any other edge leaves an X in the code.
    always @(posedge strobe) begin
        if ($isunknown(code))
            cmp <= #1 1'bx;
        else
            cmp <= #1 (BASE_OHM + code * LSB_OHM < reference_ohm + 0.5 * LSB_OHM);
    end

    always @(negedge strobe) cmp <= #1 1'bx;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) fail(message);
    endtask

    function automatic logic [5:0] trial_code(input logic [5:0] found, input int index);
        logic [5:0] kept;
        kept = found & (6'h3f << (index + 1));
        return kept | (6'd1 << index);
    endfunction

    function automatic logic [9:0] expected_at(input int edge_number, input logic [5:0] found);
        logic [5:0] code_value;
        logic strobe_value;
        int step;
        step = edge_number - FIRST_TRIAL;
        if (edge_number < FIRST_TRIAL)
            code_value = 6'd0;
        else if (edge_number < FINAL_CODE)
            code_value = trial_code(found, 5 - step / 2);
        else
            code_value = found;
        strobe_value = edge_number > FIRST_TRIAL && edge_number < FINAL_CODE && step % 2 == 1;
        return {code_value,
                1'(edge_number >= 1 && edge_number < CAL_OFF),
                strobe_value,
                1'(edge_number >= 1 && edge_number < DONE_EDGE),
                1'(edge_number >= DONE_EDGE)};
    endfunction

    function automatic string phase(input int edge_number);
        int step;
        step = edge_number - FIRST_TRIAL;
        if (edge_number == 0) return "before edge 1";
        if (edge_number < FIRST_TRIAL) return $sformatf("edge %0d, wait", edge_number);
        if (edge_number < FINAL_CODE && step % 2 == 0) return $sformatf("edge %0d, bit %0d trial", edge_number, 5 - step / 2);
        if (edge_number < FINAL_CODE) return $sformatf("edge %0d, bit %0d strobe", edge_number, 5 - step / 2);
        if (edge_number < CAL_OFF) return $sformatf("edge %0d, hold", edge_number);
        if (edge_number < DONE_EDGE) return $sformatf("edge %0d, release", edge_number);
        return $sformatf("edge %0d, after done", edge_number);
    endfunction

    function automatic string field_bits(input logic [9:0] value, input logic [9:0] field);
        string text;
        text = "";
        for (int index = 9; index >= 0; index--)
            if (field[index]) text = {text, $sformatf("%b", value[index])};
        return text;
    endfunction

    // one check a signal over the whole sequence, reporting its first wrong edge
    task automatic compare(input string run, input string signal, input logic [9:0] field, input logic [5:0] found);
        logic [9:0] wanted;
        int first_wrong;
        first_wrong = -1;
        for (int edge_number = 0; edge_number <= LAST_EDGE; edge_number++) begin
            wanted = expected_at(edge_number, found);
            if (first_wrong < 0 && (sample_at[edge_number] & field) !== (wanted & field))
                first_wrong = edge_number;
        end
        if (first_wrong < 0) begin
            check(1'b1, "");
        end else begin
            wanted = expected_at(first_wrong, found);
            check(1'b0, $sformatf("%s: %s is %s at %s, expected %s", run, signal,
                  field_bits(sample_at[first_wrong], field), phase(first_wrong), field_bits(wanted, field)));
        end
    endtask

    // asserted in mid-cycle with the clock running, released a quarter period ahead of edge 1
    task automatic reset_controller(input string run);
        rst_n = 1'b0;
        #1;
        check(outputs === 10'b0, $sformatf("%s: outputs %b 1 ns after rst_n fell, expected all low", run, outputs));
        repeat (3) @(posedge clk);
        #1;
        check(outputs === 10'b0, $sformatf("%s: outputs %b with rst_n held low for three edges", run, outputs));
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    task automatic record_sequence(input int last);
        #1 sample_at[0] = outputs;
        for (int edge_number = 1; edge_number <= last; edge_number++) begin
            @(posedge clk);
            #1 sample_at[edge_number] = outputs;
        end
    endtask

    task automatic run_sequence(input string run, input real position, input logic [5:0] expected,
                                output logic [5:0] found);
        reference_ohm = BASE_OHM + position * LSB_OHM;
        reset_controller(run);
        record_sequence(LAST_EDGE);
        found = sample_at[DONE_EDGE][9:4];

        check(found === expected, $sformatf("%s: code %b (%0d), expected %0d", run, found, found, expected));
        compare(run, "code", CODE_FIELD, expected);
        compare(run, "cal_en", CAL_EN_FIELD, expected);
        compare(run, "strobe", STROBE_FIELD, expected);
        compare(run, "settle", SETTLE_FIELD, expected);
        compare(run, "done", DONE_FIELD, expected);
    endtask

    task automatic search(input real position, input logic [5:0] expected);
        logic [5:0] found;
        run_sequence($sformatf("search at %0.2f", position), position, expected, found);
    endtask

    task automatic interrupted_search(input real position, input logic [5:0] expected, input int stop_edge);
        logic [5:0] clean;
        logic [5:0] again;
        string run;
        run = $sformatf("reset after edge %0d at %0.2f", stop_edge, position);

        run_sequence($sformatf("clean search at %0.2f", position), position, expected, clean);
        reset_controller(run);
        record_sequence(stop_edge);
        #(PERIOD / 4);
        check(outputs === expected_at(stop_edge, expected),
              $sformatf("%s: outputs %b before the reset, expected %b", run, outputs, expected_at(stop_edge, expected)));

        // run_sequence() asserts rst_n here, in mid-search
        run_sequence(run, position, expected, again);
        check(again === clean, $sformatf("%s: code %0d after the reset, %0d before", run, again, clean));
    endtask

    initial begin
        #(PERIOD / 4);

        // rounding about the half-LSB point
        search(21.4, 6'd21);
        search(21.6, 6'd22);
        search(31.4, 6'd31);
        search(31.6, 6'd32);
        search(0.7, 6'd1);
        search(62.4, 6'd62);

        // both ends of the code
        search(-3.0, 6'd0);
        search(0.3, 6'd0);
        search(62.6, 6'd63);
        search(70.0, 6'd63);

        // alternating and single bits
        search(42.2, 6'd42);
        search(20.8, 6'd21);
        search(16.1, 6'd16);
        search(47.3, 6'd47);

        // reset in mid-search: during a strobe and during a trial
        interrupted_search(21.6, 6'd22, 31);
        interrupted_search(21.4, 6'd21, 28);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
