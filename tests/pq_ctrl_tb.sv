// Self-checking Icarus bench for pq_ctrl around an ideal current model of the analog blocks.

`timescale 1ns / 1ps

module pq_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [2:0] out_coarse, out_fine;
    logic       dac_b3, dac_b2, calsel, valid, soc, cal_done, cal_fail;
    logic [4:0] trim;
    logic [3:0] d;

    pq_ctrl dut (.*);

    always #25 clk = ~clk;

    // ideal analog model
    real iin = 0.0;
    real gain = 1.0;
    real ical = 52.24;
    real idac, iconv, residue;

    always @* begin
        idac    = 16.0 * (2 * dac_b3 + dac_b2) * (84 + trim) / 100.0 * gain;
        iconv   = calsel ? ical : iin;
        residue = iconv - idac;
    end

    // OUT is high for positive net current into X: references source at the coarse row, the
    // residue sources at the fine row.
    for (genvar k = 0; k < 3; k++) begin : row
        assign #2 out_coarse[k] = (16.0 * (k + 1) - iconv) > 0.0;
        assign #2 out_fine[k]   = (residue - 4.0 * (k + 1)) > 0.0;
    end

    wire [15:0] outputs = {dac_b3, dac_b2, trim, calsel, d, valid, soc, cal_done, cal_fail};

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0t: %s", $time, what);
        end
    endtask

    // no x once reset is asserted
    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1 check((^outputs) !== 1'bx, $sformatf("unknown output in reset %b", outputs));
    end

    // phase checks
    always @(posedge clk) if (rst_n && cal_done) begin
        #1 check(!(dac_b3 | dac_b2) || !soc, "DAC off dump in phase 1");
    end

    always @(posedge valid) check(cal_done, "valid before cal_done");
    always @(posedge soc) check(clk, "soc rose with clk low");


    // The search keeps the largest code whose full-code DAC current stays below ICAL - 4 uA.
    function automatic int search_result(real g);
        int best = 0;
        for (int code = 0; code < 32; code++)
            if (ical - 48.0 * (84 + code) / 100.0 * g > 4.0)
                best = code;
        return best;
    endfunction

    task automatic calibrate(input real g);
        int conversions;
        int want;
        gain  = g;
        rst_n = 1'b0;
        #60;
        check((^outputs) !== 1'bx, $sformatf("unknown output in reset %b", outputs));
        check(calsel && trim == 5'b10000 && !valid && !cal_done && !cal_fail, "reset values");
        @(negedge clk) #7 rst_n = 1'b1;
        conversions = 0;
        while (calsel) begin
            @(posedge soc or negedge calsel);
            if (calsel) begin
                conversions++;
                check(dac_b3 && dac_b2, "DAC not at full code while calibrating");
            end
        end
        check(conversions == 11, $sformatf("calibration took %0d conversions", conversions));
        want = search_result(g);
        check(trim == want, $sformatf("gain %f: trim %0d, expected %0d", g, trim, want));
        check(cal_fail == (trim == 0 || trim == 31), "cal_fail disagrees with the final code");
        @(posedge soc);
        check(!cal_done && !valid, "dropped conversion flagged done");
        @(posedge soc);
        check(cal_done, "cal_done late");
    endtask

    task automatic convert_all;
        int want;
        for (int step = 0; step <= 63; step++) begin
            @(posedge soc) iin = step + 0.5;
            @(posedge soc);
            // code of the previous conversion is in d now
            want = step / 4;
            check(valid && d == want, $sformatf("iin %0.1f: code %0d, expected %0d", iin, d, want));
        end
    endtask

    initial begin
        calibrate(1.0);
        convert_all();
        calibrate(1.05);
        calibrate(0.92);
        calibrate(0.70);
        check(cal_fail && trim == 31, "low gain not flagged");
        calibrate(1.30);
        check(cal_fail && trim == 0, "high gain not flagged");
        calibrate(1.0);
        check(!cal_fail, "cal_fail not cleared by reset");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
