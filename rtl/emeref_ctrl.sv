// emeref conversion control

module emeref_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] d,
    input  logic        test_mode,
    input  logic        msb_force_pin,
    input  logic        shift_en,
    output logic [5:0]  code,
    output logic        scan_out,
    output logic        test_en,
    output logic        msb_force
);

    logic        msb_rise;
    logic        msb_fall;
    logic [31:1] therm;
    logic [31:0] scan;
    logic [31:1] corrected;
    logic [4:0]  ones;

    // align the MSB, valid 20 ns after the falling edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) msb_rise <= 1'b0;
        else        msb_rise <= d[0];

    // take the LSB thermometer, valid 20 ns after the rising edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            therm    <= '0;
            msb_fall <= 1'b0;
        end else begin
            therm    <= d[31:1];
            msb_fall <= msb_rise;
        end

    // move the forced MSB only while the sampler changes to hold
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            test_en   <= 1'b0;
            msb_force <= 1'b0;
        end else begin
            test_en   <= test_mode;
            msb_force <= test_mode & msb_force_pin;
        end

    // correct bubbles by a majority of three, padded 1 below and 0 above
    always_comb begin
        logic [32:0] padded;
        padded = {1'b0, therm, 1'b1};
        for (int i = 1; i <= 31; i++)
            corrected[i] = (padded[i-1] & padded[i]) | (padded[i] & padded[i+1])
                         | (padded[i-1] & padded[i+1]);
    end

    // count ones
    always_comb begin
        ones = '0;
        for (int i = 1; i <= 31; i++)
            ones = ones + 5'(corrected[i]);
    end

    // present the code
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) code <= '0;
        else        code <= {msb_fall, ones};

    // load the raw bits, d0 first out, and hold them while shifting
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)         scan <= '0;
        else if (!shift_en) scan <= {therm, msb_fall};
        else                scan <= {1'b0, scan[31:1]};

    assign scan_out = scan[0];

endmodule
