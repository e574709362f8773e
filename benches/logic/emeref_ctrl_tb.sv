// Conversion control testbench

`timescale 1ns / 1ps

module emeref_ctrl_tb;

    localparam real PERIOD = 50.0;
    localparam int MAX_ROWS = 8192;
    localparam int SHOWN = 10;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [31:0] d = '0;
    logic        test_mode = 1'b0;
    logic        msb_force_pin = 1'b0;
    logic        shift_en = 1'b0;
    wire  [5:0]  code;
    wire         scan_out;
    wire         test_en;
    wire         msb_force;

    emeref_ctrl dut (
        .clk(clk), .rst_n(rst_n), .d(d), .test_mode(test_mode), .msb_force_pin(msb_force_pin),
        .shift_en(shift_en), .code(code), .scan_out(scan_out), .test_en(test_en), .msb_force(msb_force)
    );

    // One set of vectors
    logic        row_mode [MAX_ROWS];
    logic        row_pin [MAX_ROWS];
    logic        row_shift [MAX_ROWS];
    logic [31:0] row_word [MAX_ROWS];
    logic [5:0]  want_code [MAX_ROWS];
    logic        want_scan [MAX_ROWS];
    logic        want_test_en [MAX_ROWS];
    logic        want_force [MAX_ROWS];
    int          rows;

    string folder;
    string set_name;
    int    duty;
    int    row_index;
    int    applied = 0;
    int    checks = 0;
    int    failures = 0;
    int    read_errors = 0;

    task automatic load(input string path);
        int fd;
        int found;
        reg [8*80-1:0] line;
        logic       mode, pin, shift, scan, enable, forced;
        logic [31:0] word;
        logic [5:0] value;
        rows = 0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open %s", path);
            read_errors++;
        end else begin
            // Read line by line, so that a short row cannot borrow fields from the next one
            while (!$feof(fd) && $fgets(line, fd) > 0) begin
                found = $sscanf(line, "%h %h %h %h %h %h %h %h", mode, pin, shift, word, value, scan, enable, forced);
                if (found == 8 && rows < MAX_ROWS) begin
                    row_mode[rows] = mode;
                    row_pin[rows] = pin;
                    row_shift[rows] = shift;
                    row_word[rows] = word;
                    want_code[rows] = value;
                    want_scan[rows] = scan;
                    want_test_en[rows] = enable;
                    want_force[rows] = forced;
                end else begin
                    $display("error: %s row %0d is not a vector row", path, rows + 1);
                    read_errors++;
                end
                rows++;
            end
            $fclose(fd);
            if (rows == 0) begin
                $display("error: %s holds no vectors", path);
                read_errors++;
            end
        end
    endtask

    // An x or z in the expected value is a don't-care, never in the output
    task automatic compare(input string signal, input logic [5:0] got, input logic [5:0] want, input string next_edge);
        checks++;
        if ((got ==? want) !== 1'b1) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL at %0.1f ns: %s, duty %0d%%, row %0d before the %s edge, %s read %h against %h",
                         $realtime, set_name, duty, row_index, next_edge, signal, got, want);
        end
    endtask

    task automatic check(input logic [5:0] code_want, input logic scan_want, input int row, input string next_edge);
        compare("code", code, code_want, next_edge);
        compare("scan_out", {5'b0, scan_out}, {5'b0, scan_want}, next_edge);
        compare("test_en", {5'b0, test_en}, {5'b0, want_test_en[row]}, next_edge);
        compare("msb_force", {5'b0, msb_force}, {5'b0, want_force[row]}, next_edge);
    endtask

    // Apply one conversion from its falling edge to the next. d0 is unknown from 3 to 20 ns after the
    // falling edge and d1 to d31 for 20 ns after the rising edge, as the macro drives them, so a register
    // that samples outside its window reads x and fails.
    task automatic convert(input int row, input real low, input real high);
        logic [5:0] last_code;
        logic       last_scan;
        last_code = (row == 0) ? 6'bx : want_code[row - 1];
        last_scan = (row == 0) ? 1'bx : want_scan[row - 1];
        row_index = row;

        clk = 1'b0;
        #3 d[0] = 1'bx;
        #2 shift_en = row_shift[row];
        #15 d[0] = row_word[row][0];
        #(low - 21.0) check(last_code, last_scan, row, "rising");

        #1 clk = 1'b1;
        d[31:1] = 'x;
        #5 if (row + 1 < rows) begin
            test_mode = row_mode[row + 1];
            msb_force_pin = row_pin[row + 1];
        end
        #15 d[31:1] = row_word[row][31:1];
        #(high - 21.0) check(want_code[row], want_scan[row], row, "falling");
        #1;
        applied++;
    endtask

    task automatic run_set(input string name, input int percent);
        real low, high;
        int failed_before;
        set_name = name;
        duty = percent;
        high = PERIOD * percent / 100.0;
        low = PERIOD - high;
        load({folder, "/", name, ".hex"});

        if (rows > 0) begin
            // Idle one clock with unknown data, and set the first row's controls in its high phase
            clk = 1'b0;
            d = 'x;
            #(low) clk = 1'b1;
            #5 test_mode = row_mode[0];
            msb_force_pin = row_pin[0];
            #(high - 5.0);

            failed_before = failures;
            for (int row = 0; row < rows; row++)
                convert(row, low, high);
            $display("%s at %0d%% duty: %0d rows, %0d failures", name, percent, rows, failures - failed_before);
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", folder)) begin
            $display("error: no +vectors=FOLDER");
            $finish;
        end

        // Release reset in a high phase
        #10 rst_n = 1'b1;
        #10;

        // Run every set at both ends of the duty range
        for (int percent = 45; percent <= 55; percent += 10) begin
            run_set("staircase", percent);
            run_set("sine", percent);
            run_set("bubbles", percent);
            run_set("testmode", percent);
        end

        $display("read_errors = %0d", read_errors);
        $display("rows = %0d", applied);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
