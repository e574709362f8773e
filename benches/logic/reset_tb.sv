// Conversion control reset test

`timescale 1ns / 1ps

module emeref_ctrl_reset_tb;

    localparam int OUTPUTS = 9;
    localparam int SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [31:0] d;
    logic        test_mode;
    logic        msb_force_pin;
    logic        shift_en;
    wire  [5:0]  code;
    wire         scan_out;
    wire         test_en;
    wire         msb_force;

    emeref_ctrl dut (
        .clk(clk), .rst_n(rst_n), .d(d), .test_mode(test_mode), .msb_force_pin(msb_force_pin),
        .shift_en(shift_en), .code(code), .scan_out(scan_out), .test_en(test_en), .msb_force(msb_force)
    );

    wire [OUTPUTS-1:0] outputs = {code, scan_out, test_en, msb_force};

    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;
    int shown = 0;

    always #25 clk = ~clk;

    function automatic string bit_name(input int index);
        case (index)
            0: return "msb_force";
            1: return "test_en";
            2: return "scan_out";
            default: return $sformatf("code[%0d]", index - 3);
        endcase
    endfunction

    task automatic check(input string phase);
        checks++;
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(outputs[i])) begin
                unknown[i] = 1'b1;
                if (shown < SHOWN) begin
                    $display("UNKNOWN at %0.1f ns, %s: %s is %b", $realtime, phase, bit_name(i), outputs[i]);
                    shown++;
                end
            end
    endtask

    task automatic drive(input logic level);
        d = {32{level}};
        test_mode = level;
        msb_force_pin = level;
        shift_en = level;
    endtask

    // Check every 5 ns over some clocks while reset stays low
    task automatic hold_reset(input string phase, input int clocks);
        repeat (clocks * 10) begin
            #5 check(phase);
        end
    endtask

    // Run known conversions in test mode, so that the registers leave their reset state
    task automatic operate(input int clocks);
        rst_n = 1'b1;
        repeat (clocks) begin
            @(negedge clk);
            d = $urandom;
            test_mode = 1'b1;
            msb_force_pin = $urandom;
            shift_en = $urandom;
        end
        #7;
    endtask

    initial begin
        // Power up into reset with unknown and then floating inputs
        rst_n = 1'b0;
        drive(1'bx);
        #60 hold_reset("power-up, inputs x", 4);
        drive(1'bz);
        hold_reset("power-up, inputs z", 4);

        // Assert reset between clock edges, which must act before the next edge
        operate(20);
        drive(1'bx);
        rst_n = 1'b0;
        #1 check("reset asserted, inputs x, no clock edge yet");
        hold_reset("reset held, inputs x", 4);

        operate(20);
        drive(1'bz);
        rst_n = 1'b0;
        #1 check("reset asserted, inputs z, no clock edge yet");
        hold_reset("reset held, inputs z", 4);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
