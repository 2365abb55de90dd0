// Clamp testbench for the isoand_x1 model.
`timescale 1ns/10ps

module isoand_x1_tb;

    reg A;
    reg ISO;
    wire X;
    integer failures;

    // DEVICE UNDER TEST
`ifdef USE_POWER_PINS
    supply1 VDD;
    supply0 VSS;

    isoand_x1 dut (.X(X), .A(A), .ISO(ISO), .VDD(VDD), .VSS(VSS));
`else
    isoand_x1 dut (.X(X), .A(A), .ISO(ISO));
`endif

    task check;
        input a_value;
        input iso_value;
        input expected;
        begin
            A = a_value;
            ISO = iso_value;
            #1;
            if (X !== expected) begin
                $display("FAIL A=%b ISO=%b: X=%b, expected %b", A, ISO, X, expected);
                failures = failures + 1;
            end
        end
    endtask

    initial begin
        failures = 0;

        // ISOLATION ASSERTED
        check(1'b0, 1'b1, 1'b0);
        check(1'b1, 1'b1, 1'b0);
        check(1'bx, 1'b1, 1'b0);
        check(1'bz, 1'b1, 1'b0);

        // PASS THROUGH
        check(1'b0, 1'b0, 1'b0);
        check(1'b1, 1'b0, 1'b1);

        // RESULT
        if (failures == 0) begin
            $display("isoand_x1 clamp test: PASS");
            $finish;
        end else begin
            $display("isoand_x1 clamp test: FAIL");
            $fatal(1, "%0d clamp checks failed", failures);
        end
    end

endmodule
