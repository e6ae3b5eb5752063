`timescale 1ns / 1ps

module unazca_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        HALT,
    input  logic [1:0]  FORCE,
    input  logic        HIA,
    input  logic        LOA,
    input  logic        HIB,
    input  logic        LOB,
    output logic        BIAS_EN,
    output logic        RUNA,
    output logic        RUNB,
    output logic        TRACK,
    output logic        FRC,
    output logic        FHI,
    output logic        FLO,
    output logic        TEST,
    output logic        SWAP,
    output logic [10:0] DOUT,
    output logic        DRDY,
    output logic        TDEC
);

    localparam logic [4:0] LAST_CYCLE = 5'd19;

    logic [4:0] cycle;
    logic [4:0] next_cycle;
    logic       running;
    logic       primed;
    logic       restart;

    // d1 d3 d5 d7 d9 from stage a, d2 d4 d6 d8 from stage b, oldest in the top bit
    logic [4:0] plus_a, minus_a;
    logic [3:0] plus_b, minus_b;
    logic [9:0] plus, minus;
    logic [10:0] code;

    // frame counter
    // a change of HALT starts a fresh frame, so no frame mixes the two modes, and a test frame is
    // one cycle long
    assign restart = !running || HALT || HALT != TEST || cycle >= LAST_CYCLE;
    assign next_cycle = restart ? 5'd0 : cycle + 5'd1;

    // redundancy correction
    // bit 10 - i carries d_i, and d10 is taken straight from stage b at the edge that stores the code
    assign plus = {plus_a[4], plus_b[3], plus_a[3], plus_b[2], plus_a[2],
                   plus_b[1], plus_a[1], plus_b[0], plus_a[0], HIB};
    assign minus = {minus_a[4], minus_b[3], minus_a[3], minus_b[2], minus_a[2],
                    minus_b[1], minus_a[1], minus_b[0], minus_a[0], LOB & ~HIB};
    assign code = 11'd1024 + {1'b0, plus} - {1'b0, minus};

    // rising edge: counter, stage b, results
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            running <= 1'b0;
            primed <= 1'b0;
            cycle <= 5'd0;
            TEST <= 1'b0;
            SWAP <= 1'b0;
            BIAS_EN <= 1'b0;
            RUNB <= 1'b0;
            plus_b <= 4'd0;
            minus_b <= 4'd0;
            DOUT <= 11'd0;
            DRDY <= 1'b0;
            TDEC <= 1'b0;
        end else begin
            running <= 1'b1;
            // test mode clears primed, so the frame that starts as HALT falls is not reported either:
            // THI and the test gate's hold capacitor are still settling from VTEST in that frame
            primed <= !HALT && !TEST && (primed | (running & restart));
            cycle <= next_cycle;
            TEST <= HALT;
            BIAS_EN <= HALT || next_cycle <= 5'd5;
            RUNB <= HALT || (next_cycle >= 5'd1 && next_cycle <= 5'd5);

            // the comparator's input order is chosen by FORCE = 11 at the edge that enters test mode
            // and holds until HALT falls
            SWAP <= HALT && (TEST ? SWAP : FORCE == 2'b11);

            if (!TEST && cycle >= 5'd1 && cycle <= 5'd4) begin
                plus_b <= {plus_b[2:0], HIB};
                minus_b <= {minus_b[2:0], LOB & ~HIB};
            end

            // the first frame after reset is not reported, since its boot capacitor was still charging
            DRDY <= 1'b0;
            if (!TEST && cycle == 5'd5 && primed) begin
                DOUT <= code;
                DRDY <= 1'b1;
            end

            // with the inputs swapped HIB is inverted, so TDEC keeps its sense in both orders
            if (TEST)
                TDEC <= HIB ^ SWAP;
        end
    end

    // falling edge: stage a and forcing
    // forcing changes only in phase 2, while stage a samples
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            RUNA <= 1'b0;
            TRACK <= 1'b0;
            FRC <= 1'b0;
            FHI <= 1'b0;
            FLO <= 1'b0;
            plus_a <= 5'd0;
            minus_a <= 5'd0;
        end else if (running) begin
            RUNA <= TEST || cycle <= 5'd4;
            TRACK <= TEST || cycle == 5'd0 || cycle >= 5'd5;
            FRC <= TEST && FORCE != 2'b00;
            FHI <= TEST && FORCE == 2'b11;
            FLO <= TEST && FORCE == 2'b01;

            if (!TEST && cycle >= 5'd1 && cycle <= 5'd5) begin
                plus_a <= {plus_a[3:0], HIA};
                minus_a <= {minus_a[3:0], LOA & ~HIA};
            end
        end
    end

endmodule
