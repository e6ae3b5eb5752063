`timescale 1ns / 1ps

// One multiplying stage with its two comparators, as the controller sees it. The stage holds its
// input at the rising edge of amplify, and its residue is valid until the next one.
module unazca_stage_model #(
    parameter int SALT = 0
) (
    input  logic   amplify,
    input  logic   bias_en,
    input  real    in,
    input  logic   frc,
    input  logic   fhi,
    input  logic   flo,
    input  logic   test,
    input  logic   swap,
    input  real    vtest,
    input  real    vcm,
    input  real    vrefp,
    input  real    vrefn,
    input  real    gain,
    input  real    step,
    input  real    offset,
    input  real    thi,
    input  real    tlo,
    input  real    noise_detector,
    input  real    feedback,
    input  real    noise_sample,
    input  integer seed,
    output real    out,
    output logic   hi,
    output logic   lo
);

    // a comparator decides a few gate delays after the edge, long before the controller reads it
    localparam real STROBE_NS = 5.0;

    // the preset pulls the output to ground this long after the amplify phase ends, after the
    // other stage has taken its sample
    localparam real PRESET_NS = 15.0;

    // $dist_normal gives integers, so draw with a standard deviation of one million and scale
    localparam real UNIT = 1.0e6;

    integer state;
    logic   seeded = 1'b0;
    real    held;
    real    reference;
    real    n_sample;
    real    n_detector;
    logic   decide_hi;
    logic   decide_lo;
    integer decision;

    initial begin
        out = 0.0;
        hi = 1'b0;
        lo = 1'b0;
    end

    always @(posedge amplify) begin
        if (!seeded) begin
            state = seed + SALT;
            seeded = 1'b1;
        end
        n_sample = noise_sample * $dist_normal(state, 0, 1000000) / UNIT;
        n_detector = noise_detector * $dist_normal(state, 0, 1000000) / UNIT;
        held = in + n_sample;

        // comparators
        // in test mode the upper comparator takes the test pin in place of the tap and the lower
        // one is not strobed; the swap exchanges the upper comparator's inputs
        reference = test ? vtest : thi;
        decide_hi = swap ? reference > held : held > reference;
        decide_lo = test ? lo : held < tlo;
        hi <= #(STROBE_NS) decide_hi;
        lo <= #(STROBE_NS) decide_lo;

        // dac decision
        if (frc)
            decision = fhi ? 1 : flo ? -1 : 0;
        else
            decision = decide_hi ? 1 : decide_lo ? -1 : 0;

        // residue
        // step is C1/C2 (VREFP - VCM), so the step down to VREFN scales with the lower reference;
        // the detector's noise sits on the summing node, so it reaches the output through
        // (C1 + C2 + Cx)/C2 rather than the gain
        if (!bias_en)
            out = 0.0;
        else if (decision > 0)
            out = vcm + gain * (held - vcm) - step + offset + feedback * n_detector;
        else if (decision < 0)
            out = vcm + gain * (held - vcm) + step * (vcm - vrefn) / (vrefp - vcm) + offset + feedback * n_detector;
        else
            out = vcm + gain * (held - vcm) + offset + feedback * n_detector;
    end

    always @(negedge amplify)
        out <= #(PRESET_NS) 0.0;

endmodule


// The analog core: phase generator, stages A and B, their comparators and the test gate.
module unazca_core_model (
    input  logic CLK,
    input  logic BIAS_EN,
    input  logic RUNA,
    input  logic RUNB,
    input  logic TRACK,
    input  logic FRC,
    input  logic FHI,
    input  logic FLO,
    input  logic TEST,
    input  logic SWAP,
    input  real  VIN,
    input  real  VTEST,
    output logic HIA,
    output logic LOA,
    output logic HIB,
    output logic LOB
);

    localparam int COUNT = 19;

    function automatic string name_of(input integer index);
        case (index)
            0: return "vrefp";
            1: return "vcm";
            2: return "vrefn";
            3: return "gain_a";
            4: return "step_a";
            5: return "offset_a";
            6: return "thi_a";
            7: return "tlo_a";
            8: return "gain_b";
            9: return "step_b";
            10: return "offset_b";
            11: return "thi_b";
            12: return "tlo_b";
            13: return "noise_detector_a";
            14: return "noise_detector_b";
            15: return "noise_sample";
            16: return "seed";
            17: return "feedback_a";
            18: return "feedback_b";
            default: return "";
        endcase
    endfunction

    real    value [COUNT];
    logic   found [COUNT];
    real    vrefp, vcm, vrefn;
    real    gain_a, step_a, offset_a, thi_a, tlo_a;
    real    gain_b, step_b, offset_b, thi_b, tlo_b;
    real    noise_detector_a, noise_detector_b, noise_sample;
    real    feedback_a, feedback_b;
    integer seed;

    logic amplify_a = 1'b0;
    logic amplify_b = 1'b0;
    real  in_a;
    real  out_a;
    real  out_b;

    // parameter file
    initial begin : load
        string  path;
        string  line;
        string  name;
        string  text;
        string  rest;
        integer file;
        integer index;
        integer count;
        integer number;
        real    number_value;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the parameter file %s", path);
        for (index = 0; index < COUNT; index++)
            found[index] = 1'b0;

        number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            number++;
            count = $sscanf(line, "%s %s %s", name, text, rest);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "%s line %0d is not 'name value': %s", path, number, line);
            if ($sscanf(text, "%f%s", number_value, rest) != 1)
                $fatal(1, "%s line %0d: %s is not a number", path, number, text);
            for (index = 0; index < COUNT && name_of(index) != name; index++)
                ;
            if (index == COUNT)
                $fatal(1, "%s line %0d: unknown name %s", path, number, name);
            if (found[index])
                $fatal(1, "%s line %0d: %s given twice", path, number, name);
            value[index] = number_value;
            found[index] = 1'b1;
        end
        $fclose(file);
        for (index = 0; index < COUNT; index++)
            if (!found[index])
                $fatal(1, "%s gives no %s", path, name_of(index));

        vrefp = value[0];
        vcm = value[1];
        vrefn = value[2];
        gain_a = value[3];
        step_a = value[4];
        offset_a = value[5];
        thi_a = value[6];
        tlo_a = value[7];
        gain_b = value[8];
        step_b = value[9];
        offset_b = value[10];
        thi_b = value[11];
        tlo_b = value[12];
        noise_detector_a = value[13];
        noise_detector_b = value[14];
        noise_sample = value[15];
        seed = $rtoi(value[16]);
        feedback_a = value[17];
        feedback_b = value[18];

        if (seed != value[16])
            $fatal(1, "%s: seed %g is not an integer", path, value[16]);
        if (!(vrefn < vcm && vcm < vrefp))
            $fatal(1, "%s: references out of order", path);
        if (!(tlo_a < thi_a && tlo_b < thi_b))
            $fatal(1, "%s: a lower tap is not below its upper tap", path);
        if (!(gain_a > 0 && gain_b > 0 && step_a > 0 && step_b > 0))
            $fatal(1, "%s: gain and step must be positive", path);
        if (!(feedback_a >= 1 && feedback_b >= 1))
            $fatal(1, "%s: a summing node's factor is below one", path);
        if (noise_detector_a < 0 || noise_detector_b < 0 || noise_sample < 0)
            $fatal(1, "%s: a noise figure is negative", path);
    end

    // phase generator
    // each run input is latched while its stage samples, so stage A amplifies in phase 1 of a
    // cycle that began with RUNA high and stage B in phase 2 with RUNB high
    always @(posedge CLK) begin
        amplify_a <= RUNA;
        amplify_b <= 1'b0;
    end

    always @(negedge CLK) begin
        amplify_a <= 1'b0;
        amplify_b <= RUNB;
    end

    // stage A tracks VIN through the bootstrapped switch, or takes stage B's residue in the loop
    always @* in_a = TRACK ? VIN : out_b;

    // stages
    unazca_stage_model #(.SALT(0)) stage_a (
        .amplify(amplify_a), .bias_en(BIAS_EN), .in(in_a),
        .frc(FRC), .fhi(FHI), .flo(FLO), .test(1'b0), .swap(1'b0), .vtest(VTEST),
        .vcm(vcm), .vrefp(vrefp), .vrefn(vrefn),
        .gain(gain_a), .step(step_a), .offset(offset_a), .thi(thi_a), .tlo(tlo_a),
        .noise_detector(noise_detector_a), .feedback(feedback_a), .noise_sample(noise_sample), .seed(seed),
        .out(out_a), .hi(HIA), .lo(LOA));

    // stage B's forcing inputs are tied low in the core
    unazca_stage_model #(.SALT(7919)) stage_b (
        .amplify(amplify_b), .bias_en(BIAS_EN), .in(out_a),
        .frc(1'b0), .fhi(1'b0), .flo(1'b0), .test(TEST), .swap(SWAP), .vtest(VTEST),
        .vcm(vcm), .vrefp(vrefp), .vrefn(vrefn),
        .gain(gain_b), .step(step_b), .offset(offset_b), .thi(thi_b), .tlo(tlo_b),
        .noise_detector(noise_detector_b), .feedback(feedback_b), .noise_sample(noise_sample), .seed(seed),
        .out(out_b), .hi(HIB), .lo(LOB));

endmodule
