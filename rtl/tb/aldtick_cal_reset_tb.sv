// =============================================================================
// aldtick_cal_reset_tb.sv
// Reset outputs known with clk_ref held at 0
// =============================================================================

`timescale 1ns / 1ps

module aldtick_cal_reset_tb;

    localparam logic [4:0] RESET_CODE = 5'd18;

    // Eight copies start together at time zero, where d_cosim sets its
    // inputs to 0 without an event. Variant bits: 0 releases rst_n at 1 us
    // (else it stays low), 1 runs clk_osc at 16 MHz (else it stays at 0),
    // 2 raises en and cal_start at 0.5 us (else they stay at 0). clk_ref
    // stays at 0 in every copy until the end at 11 us.
    localparam int  VARIANTS   = 8;
    localparam real RELEASE_NS = 1000.0;
    localparam real ENABLE_NS  = 500.0;
    localparam real END_NS     = 11000.0;

    // With en, cal_start and clk_osc but no clk_ref, the watchdog raises err
    // 22 clk_osc cycles (1.4 us) after the later of en and the release
    localparam real ERR_BY_NS = RELEASE_NS + 2000.0;

    logic clk_ref = 1'b0;
    logic clk_osc_running = 1'b0;

    always #31.25 clk_osc_running = ~clk_osc_running;

    int unknown_outputs = 0;
    int failures        = 0;

    // Known outputs, the reset code, no lock and err as expected
    task automatic check_outputs(input int variant, input logic [7:0] outputs, input bit expect_err);
        if ($isunknown(outputs)) begin
            for (int i = 0; i < 8; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown_outputs++;
            $display("FAIL variant %0d: unknown output bits %b at %0.3f us", variant, outputs, $realtime / 1000.0);
        end
        if (outputs[7:3] !== RESET_CODE || outputs[2] !== 1'b0 || outputs[0] !== 1'b0 || outputs[1] !== expect_err) begin
            failures++;
            $display("FAIL variant %0d: code %0d locked %b err %b railed %b at %0.3f us, expected code %0d err %b",
                     variant, outputs[7:3], outputs[2], outputs[1], outputs[0], $realtime / 1000.0,
                     RESET_CODE, expect_err);
        end
    endtask

    for (genvar v = 0; v < VARIANTS; v++) begin : variant
        logic       rst_n     = 1'b0;
        logic       en        = 1'b0;
        logic       cal_start = 1'b0;
        logic       clk_osc;
        logic [4:0] code;
        logic       locked;
        logic       err;
        logic       railed;
        logic [7:0] outputs;

        assign clk_osc = (v & 2) != 0 ? clk_osc_running : 1'b0;

`ifdef GATE_LEVEL
        aldtick_cal dut (
`else
        aldtick_cal #(.RESET_CODE(RESET_CODE)) dut (
`endif
            .clk_ref   (clk_ref),
            .rst_n     (rst_n),
            .en        (en),
            .cal_start (cal_start),
            .clk_osc   (clk_osc),
            .code      (code),
            .locked    (locked),
            .err       (err),
            .railed    (railed)
        );

        // One vector first: $isunknown on a concatenation returns 1 in Icarus
        always_comb outputs = {code, locked, err, railed};

        initial begin
            if ((v & 4) != 0) begin
                #(ENABLE_NS);
                en        = 1'b1;
                cal_start = 1'b1;
            end
        end

        initial begin
            if ((v & 1) != 0) begin
                #(RELEASE_NS);
                rst_n = 1'b1;
            end
        end
    end

    // The same checks at the same times in every copy
    task automatic check_all();
        bit watchdog;
        watchdog = $realtime >= ERR_BY_NS;
        check_outputs(0, variant[0].outputs, 1'b0);
        check_outputs(1, variant[1].outputs, 1'b0);
        check_outputs(2, variant[2].outputs, 1'b0);
        check_outputs(3, variant[3].outputs, 1'b0);
        check_outputs(4, variant[4].outputs, 1'b0);
        check_outputs(5, variant[5].outputs, 1'b0);
        check_outputs(6, variant[6].outputs, 1'b0);
        check_outputs(7, variant[7].outputs, watchdog);
    endtask

    initial begin
        #0.001 check_all();
        #399.999 check_all();
        #500 check_all();
        #600 check_all();
        #3500 check_all();
        #(END_NS - 5000.0) check_all();
        $display("checked 8 variants at 6 times, clk_ref at 0 throughout");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
