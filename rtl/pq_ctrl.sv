// Sequencer, encoders and start-up trim search of the Posquant converter.
// A conversion is two clock periods: the coarse row is registered at the rising edge that ends
// phase 2 and sets the residue DAC, the fine row at the falling edge that ends phase 3, when the
// code is updated and the DAC returns to dump. After reset a binary search over the five trim bits
// runs with the DAC at full code and reads the 4 uA fine comparator.

`timescale 1ns / 1ps

module pq_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] out_coarse,
    input  logic [2:0] out_fine,
    output logic       dac_b3,
    output logic       dac_b2,
    output logic [4:0] trim,
    output logic       calsel,
    output logic [3:0] d,
    output logic       valid,
    output logic       soc,
    output logic       cal_done,
    output logic       cal_fail
);

    // thermometer rows, high above their thresholds
    logic c1, c2, c3, f1, f2, f3;
    assign {c3, c2, c1} = ~out_coarse;
    assign {f3, f2, f1} = out_fine;

    logic b3, b2, b1, b0;
    assign b3 = c2;
    assign b2 = c3 | (c1 & ~c2);
    assign b1 = f2;
    assign b0 = f3 | (f1 & ~f2);

    // phase state
    // slot is 0 in the first clock period of a conversion and 1 in the second; slot_late is the
    // same value taken half a period later, so the pair steps through the four phases one bit at
    // a time and the decodes below never glitch.
    logic slot, slot_late;
    wire  conversion_start = slot;
    wire  coarse_edge      = ~slot;
    assign soc = ~slot & slot_late;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) slot <= 1'b1;
        else        slot <= ~slot;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) slot_late <= 1'b1;
        else        slot_late <= slot;

    // coarse decision and DAC code
    logic dac_q3, dac_q2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dac_q3 <= 1'b0;
            dac_q2 <= 1'b0;
        end else if (coarse_edge) begin
            dac_q3 <= b3;
            dac_q2 <= b2;
        end else begin
            dac_q3 <= 1'b0;
            dac_q2 <= 1'b0;
        end

    // The DAC leaves dump only in phase 3 (slot_late low masks phases 4 and 1), except while
    // calibrating, when it stays at full code.
    assign dac_b3 = calsel | (dac_q3 & ~slot_late);
    assign dac_b2 = calsel | (dac_q2 & ~slot_late);

    // fine decision, code and valid
    logic f1_q;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            f1_q  <= 1'b0;
            d     <= 4'd0;
            valid <= 1'b0;
        end else if (slot) begin
            f1_q  <= f1;
            valid <= cal_done;
            if (cal_done)
                d <= {dac_q3, dac_q2, b1, b0};
        end

    // trim search
    // count is the number of conversions started since reset. Conversion 1 settles at mid code,
    // then each bit gets two conversions and is decided at the start of the next pair from F1 of
    // the second. Conversion 12 runs after calsel falls and is dropped.
    logic [3:0] count;
    logic [4:0] final_trim;
    assign final_trim = {trim[4:1], f1_q};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count    <= 4'd0;
            trim     <= 5'b10000;
            calsel   <= 1'b1;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else if (conversion_start && !cal_done) begin
            count <= count + 4'd1;
            case (count)
                4'd3:  trim <= {f1_q, 4'b1000};
                4'd5:  trim <= {trim[4], f1_q, 3'b100};
                4'd7:  trim <= {trim[4:3], f1_q, 2'b10};
                4'd9:  trim <= {trim[4:2], f1_q, 1'b1};
                4'd11: begin
                    trim     <= final_trim;
                    calsel   <= 1'b0;
                    cal_fail <= (final_trim == 5'd0) || (final_trim == 5'd31);
                end
                4'd12: cal_done <= 1'b1;
                default: ;
            endcase
        end

endmodule
