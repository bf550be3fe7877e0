// Real-number model of the sokol-ifpass bandpass filter
//
// Two identical second-order bandpass sections run in cascade, each with a quadratic and a
// cubic term at its input, as a discrete filter stepped at exactly STEP_NS. The trim code
// sets f0 by the law of the banks, 1/f0 linear in the code, and Q and gain follow f0 between
// the two characterised codes. An unknown trim bit or a non-finite input makes vout NaN and
// reports one error, and the filter restarts from rest once the input is valid again.

module ifpass #(
    // defaults are the design's nominal values
    parameter real VCM = 0.9,
    parameter real CODE_A = 10.0,
    parameter real CODE_B = 42.0,
    parameter real F0_A_HZ = 20.0e6 / (1.0 + 0.0124 * (CODE_A - 26.0)),
    parameter real F0_B_HZ = 20.0e6 / (1.0 + 0.0124 * (CODE_B - 26.0)),
    parameter real Q_A = 4.3,
    parameter real Q_B = 4.3,
    parameter real GAIN_A = 0.89,
    parameter real GAIN_B = 0.89,
    parameter real A2 = 0.0,
    parameter real A3 = 0.0,
    parameter real STEP_NS = 0.25
) (
    input  real        vin,
    input  logic [5:0] trim,
    output real        vout = VCM
);
    timeunit 1ns;
    timeprecision 1ps;

    localparam real PI = 3.14159265358979323846;
    localparam real STEP_S = STEP_NS * 1.0e-9;

    localparam integer FAULT_NONE = 0;
    localparam integer FAULT_TRIM = 1;
    localparam integer FAULT_INPUT = 2;
    localparam integer FAULT_LAW = 3;

    // section at the code in use
    logic [5:0] code = 6'bxxxxxx;
    real f0_hz, q, gain;
    real b0, a1, a2;

    // state of each section, transposed direct form II
    real s1[2] = '{0.0, 0.0};
    real s2[2] = '{0.0, 0.0};

    integer fault = FAULT_NONE;
    integer error_count = 0;

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real not_a_number();
        return 0.0 / 0.0;
    endfunction

    function automatic real shaped(input real v);
        return v + A2 * v * v + A3 * v * v * v;
    endfunction

    // Bilinear transform of H(s) = GAIN (w0/Q) s / (s^2 + (w0/Q) s + w0^2), prewarped at f0.
    // With x = w0 / K = tan(w0 T / 2), b1 = 0 and b2 = -b0.
    //
    // The OTAs' excess phase at f0 grows in proportion to f0 and cancels part of the section's
    // loss, so 1/Q falls linearly as f0 rises, and the gain at f0 stays in proportion to Q.
    function automatic bit set_coefficients(input real code_value);
        real fraction, along, x, norm;
        fraction = (code_value - CODE_A) / (CODE_B - CODE_A);
        f0_hz = 1.0 / (1.0 / F0_A_HZ + fraction * (1.0 / F0_B_HZ - 1.0 / F0_A_HZ));
        along = (f0_hz - F0_A_HZ) / (F0_B_HZ - F0_A_HZ);
        q = 1.0 / (1.0 / Q_A + along * (1.0 / Q_B - 1.0 / Q_A));
        gain = q * (GAIN_A / Q_A + along * (GAIN_B / Q_B - GAIN_A / Q_A));
        if (!(finite(f0_hz) && f0_hz > 0.0 && f0_hz < 0.5 / STEP_S && finite(q) && q > 0.0
              && finite(gain)))
            return 0;

        x = $tan(PI * f0_hz * STEP_S);
        norm = 1.0 + x / q + x * x;
        b0 = gain * (x / q) / norm;
        a1 = 2.0 * (x * x - 1.0) / norm;
        a2 = (1.0 - x / q + x * x) / norm;
        return 1;
    endfunction

    // one section, index 0 or 1
    function automatic real section(input integer index, input real v);
        real u, y;
        u = shaped(v);
        y = b0 * u + s1[index];
        s1[index] = s2[index] - a1 * y;
        s2[index] = -b0 * u - a2 * y;
        return y;
    endfunction

    function automatic void rest();
        s1 = '{0.0, 0.0};
        s2 = '{0.0, 0.0};
    endfunction

    // The step is rounded to timeprecision by the delay below, so it must be a whole number
    // of picoseconds for the coefficients to match the step actually taken.
    initial begin : checks
        integer picoseconds;
        picoseconds = $rtoi(STEP_NS * 1000.0 + 0.5);
        if (picoseconds < 1 || STEP_NS * 1000.0 - picoseconds > 1.0e-6
            || picoseconds - STEP_NS * 1000.0 > 1.0e-6)
            $fatal(1, "ifpass: STEP_NS = %g is not a positive whole number of ps", STEP_NS);
        if (CODE_A == CODE_B)
            $fatal(1, "ifpass: CODE_A and CODE_B are both %g", CODE_A);
    end

    // one step
    // vin is read before this step's nonblocking updates land, so a driver on the same time
    // grid must use nonblocking assignments to avoid a race. The model then lags it by a step.
    always begin : stepping
        integer now_fault;
        bit law_valid;

        #(STEP_NS);

        if (trim !== code) begin
            code = trim;
            law_valid = $isunknown(trim) ? 1'b0 : set_coefficients(real'(trim));
        end

        if ($isunknown(trim))
            now_fault = FAULT_TRIM;
        else if (!finite(vin))
            now_fault = FAULT_INPUT;
        else if (!law_valid)
            now_fault = FAULT_LAW;
        else
            now_fault = FAULT_NONE;

        if (now_fault != fault && now_fault != FAULT_NONE) begin
            error_count = error_count + 1;
            case (now_fault)
                FAULT_TRIM: $error("ifpass: trim is %b, vout is NaN until it is known", trim);
                FAULT_INPUT: $error("ifpass: vin is %g, vout is NaN until it is finite", vin);
                default: $error("ifpass: code %0d gives f0 %g Hz, Q %g, gain %g, outside the model",
                                trim, f0_hz, q, gain);
            endcase
        end
        fault = now_fault;

        if (fault == FAULT_NONE) begin
            vout <= VCM + section(1, section(0, vin - VCM));
        end else begin
            rest();
            vout <= not_a_number();
        end
    end
endmodule
