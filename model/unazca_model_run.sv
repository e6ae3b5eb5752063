`timescale 1ns / 1ps

module unazca_model_run;

    localparam real HALF_PERIOD_NS = 500.0;
    localparam int FRAME_CYCLES = 20;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        HALT = 1'b0;
    logic [1:0]  FORCE = 2'b00;
    logic        HIA, LOA, HIB, LOB;
    logic        BIAS_EN, RUNA, RUNB, TRACK, FRC, FHI, FLO, TEST, SWAP, DRDY, TDEC;
    logic [10:0] DOUT;
    real         VIN = 0.0;
    real         VTEST = 0.0;

    real    inputs [$];
    integer reported = 0;
    integer codes;
    string  path;

    unazca_core_model core (
        .CLK(CLK), .BIAS_EN(BIAS_EN), .RUNA(RUNA), .RUNB(RUNB), .TRACK(TRACK),
        .FRC(FRC), .FHI(FHI), .FLO(FLO), .TEST(TEST), .SWAP(SWAP),
        .VIN(VIN), .VTEST(VTEST), .HIA(HIA), .LOA(LOA), .HIB(HIB), .LOB(LOB));

    unazca_ctrl controller (
        .CLK(CLK), .RST_N(RST_N), .HALT(HALT), .FORCE(FORCE),
        .HIA(HIA), .LOA(LOA), .HIB(HIB), .LOB(LOB),
        .BIAS_EN(BIAS_EN), .RUNA(RUNA), .RUNB(RUNB), .TRACK(TRACK),
        .FRC(FRC), .FHI(FHI), .FLO(FLO), .TEST(TEST), .SWAP(SWAP),
        .DOUT(DOUT), .DRDY(DRDY), .TDEC(TDEC));

    always #(HALF_PERIOD_NS) CLK = ~CLK;

    // inputs and reset
    initial begin : start
        string  line;
        string  rest;
        integer file;
        integer number;
        real    value;

        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "no input file, give +inputs=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the input file %s", path);
        number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            number++;
            if ($sscanf(line, "%s", rest) <= 0)
                continue;
            if ($sscanf(line, "%f%s", value, rest) != 1)
                $fatal(1, "%s line %0d is not one voltage: %s", path, number, line);
            inputs.push_back(value);
        end
        $fclose(file);
        if (inputs.size() == 0)
            $fatal(1, "%s holds no input", path);

        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no code file, give +codes=FILE");
        codes = $fopen(path, "w");
        if (codes == 0)
            $fatal(1, "cannot write the code file %s", path);

        // the controller does not report the first frame after reset, so it converts the first input too
        VIN = inputs[0];
        #(10.0) RST_N = 1'b0;
        #(3 * 2 * HALF_PERIOD_NS) RST_N = 1'b1;

        // every frame reports, so a missing code shows as a late one
        #((inputs.size() + 3) * FRAME_CYCLES * 2 * HALF_PERIOD_NS);
        $fatal(1, "%0d of %0d codes were reported", reported, inputs.size());
    end

    // codes
    // DRDY is high for cycle 6, while stage A tracks, and the next input is applied then
    always @(negedge CLK) begin
        if (DRDY === 1'b1) begin
            if ($isunknown(DOUT))
                $fatal(1, "code %0d is unknown", reported);
            $fdisplay(codes, "%0d", DOUT);
            reported++;
            if (reported == inputs.size()) begin
                $fclose(codes);
                $finish;
            end
            VIN = inputs[reported];
        end
    end

endmodule
