// Measuring top of the filter model, and the measurements it shares with ifpass_tb

// Spectral measurements on one sampled record. Every result is NaN, or a find that returns 0,
// when the record holds a non-finite sample or the request does not fit the record.
module ifpass_measure;
    timeunit 1ns;
    timeprecision 1ps;

    localparam integer RECORD_SIZE = 1 << 18;
    localparam real PI = 3.14159265358979323846;
    localparam real MINUS_3_DB = 0.70794578438413791;  // 10^(-3/20)

    real record [0:RECORD_SIZE - 1];
    integer length = 0;
    real step_s = 0.0;

    // results of find_response
    real peak_hz, peak_gain, low_hz, high_hz;

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real not_a_number();
        return 0.0 / 0.0;
    endfunction

    function void clear(input real step);
        length = 0;
        step_s = step;
    endfunction

    function bit add(input real value);
        if (length >= RECORD_SIZE)
            return 0;
        record[length] = value;
        length = length + 1;
        return 1;
    endfunction

    // |sum of x[n] exp(-j 2 pi f n T)| over count samples from first, by the Goertzel recursion.
    // Static on purpose, because vvp runs this loop a quarter faster than an automatic one.
    function real dft_magnitude(input real frequency_hz, input integer first, input integer count);
        real coefficient, newer, older, power;
        integer n, last;
        if (!(finite(frequency_hz) && frequency_hz >= 0.0 && step_s > 0.0 && count >= 1
              && first >= 0 && first + count <= length))
            return not_a_number();

        coefficient = 2.0 * $cos(2.0 * PI * frequency_hz * step_s);
        newer = 0.0;
        older = 0.0;
        last = first + count - 1;
        for (n = first; n < last; n = n + 2) begin
            older = record[n] + coefficient * newer - older;
            newer = record[n + 1] + coefficient * older - newer;
        end
        if (n == last) begin
            power = newer;
            newer = record[n] + coefficient * newer - older;
            older = power;
        end

        power = newer * newer + older * older - coefficient * newer * older;
        if (!finite(power))
            return not_a_number();
        return power > 0.0 ? $sqrt(power) : 0.0;
    endfunction

    // gain of a normalised impulse response
    function real gain(input real frequency_hz);
        return dft_magnitude(frequency_hz, 0, length);
    endfunction

    // amplitude of a tone that makes whole periods in the window
    function real amplitude(input real frequency_hz, input integer first, input integer count);
        return 2.0 * dft_magnitude(frequency_hz, first, count) / count;
    endfunction

    // Crossing of level walking from from_hz towards limit_hz in steps of ratio, then bisection.
    // No crossing up to limit_hz is a failure.
    function real crossing(input real from_hz, input real limit_hz, input real ratio,
                           input real level);
        real near_hz, far_hz, middle, value;
        bit upwards;
        integer iteration;
        upwards = limit_hz > from_hz;
        near_hz = from_hz;
        forever begin
            far_hz = upwards ? near_hz * ratio : near_hz / ratio;
            if (upwards ? far_hz > limit_hz : far_hz < limit_hz)
                far_hz = limit_hz;
            value = gain(far_hz);
            if (!finite(value))
                return not_a_number();
            if (value < level)
                break;
            if (far_hz == limit_hz)
                return not_a_number();
            near_hz = far_hz;
        end

        for (iteration = 0; iteration < 40; iteration = iteration + 1) begin
            middle = 0.5 * (near_hz + far_hz);
            value = gain(middle);
            if (!finite(value))
                return not_a_number();
            if (value < level)
                far_hz = middle;
            else
                near_hz = middle;
        end
        return 0.5 * (near_hz + far_hz);
    endfunction

    // Peak of the record's response and its -3 dB points, searched between lowest_hz and
    // highest_hz on a grid of points, then refined. The highest grid point wins, the lower
    // frequency on a tie, and a peak at either end of the grid is a failure.
    function bit find_response(input real lowest_hz, input real highest_hz, input integer points);
        real ratio, frequency, value, left, right, inner_left, inner_right, value_left, value_right;
        integer index, best, iteration;
        peak_hz = not_a_number();
        peak_gain = not_a_number();
        low_hz = not_a_number();
        high_hz = not_a_number();
        if (!(finite(lowest_hz) && finite(highest_hz) && lowest_hz > 0.0 && highest_hz > lowest_hz
              && points >= 3))
            return 0;

        // grid
        ratio = $pow(highest_hz / lowest_hz, 1.0 / (points - 1));
        best = -1;
        for (index = 0; index < points; index = index + 1) begin
            frequency = lowest_hz * $pow(ratio, index);
            value = gain(frequency);
            if (!finite(value))
                return 0;
            if (best < 0 || value > peak_gain) begin
                best = index;
                peak_gain = value;
            end
        end
        if (best == 0 || best == points - 1)
            return 0;

        // golden section between the neighbours
        left = lowest_hz * $pow(ratio, best - 1);
        right = lowest_hz * $pow(ratio, best + 1);
        inner_left = right - 0.6180339887498949 * (right - left);
        inner_right = left + 0.6180339887498949 * (right - left);
        value_left = gain(inner_left);
        value_right = gain(inner_right);
        for (iteration = 0; iteration < 50; iteration = iteration + 1) begin
            if (!(finite(value_left) && finite(value_right)))
                return 0;
            if (value_left > value_right) begin
                right = inner_right;
                inner_right = inner_left;
                value_right = value_left;
                inner_left = right - 0.6180339887498949 * (right - left);
                value_left = gain(inner_left);
            end else begin
                left = inner_left;
                inner_left = inner_right;
                value_left = value_right;
                inner_right = left + 0.6180339887498949 * (right - left);
                value_right = gain(inner_right);
            end
        end
        peak_hz = 0.5 * (left + right);
        peak_gain = gain(peak_hz);

        // -3 dB points
        low_hz = crossing(peak_hz, lowest_hz, ratio, MINUS_3_DB * peak_gain);
        high_hz = crossing(peak_hz, highest_hz, ratio, MINUS_3_DB * peak_gain);
        return finite(peak_hz) && finite(peak_gain) && finite(low_hz) && finite(high_hz);
    endfunction
endmodule

module ifpass_probe #(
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
);
    timeunit 1ns;
    timeprecision 1ps;

    localparam real PI = 3.14159265358979323846;
    localparam real STEP_S = STEP_NS * 1.0e-9;

    // A 10 uV impulse moves the gain by A2 * 1e-5 and A3 * 1e-10 relative (A2 in 1/V, A3 in
    // 1/V^2), so by less than 1e-4 dB while A2 stays below 1/V. HD2 of -53 dBc at 100 mVpp
    // takes about 0.6/V.
    localparam real IMPULSE_V = 1.0e-5;

    // The response is recorded for 20 Q / (pi f0). The cascade's envelope falls as
    // (t / tau) exp(-t / tau) with tau = Q / (pi f0), so the tail left out is 21 exp(-20),
    // or 4e-8, of the gain at f0.
    localparam real RECORD_TAUS = 20.0;

    real vin = VCM;
    logic [5:0] trim;
    real vout;

    ifpass #(
        .VCM(VCM), .CODE_A(CODE_A), .CODE_B(CODE_B), .F0_A_HZ(F0_A_HZ), .F0_B_HZ(F0_B_HZ),
        .Q_A(Q_A), .Q_B(Q_B), .GAIN_A(GAIN_A), .GAIN_B(GAIN_B), .A2(A2), .A3(A3),
        .STEP_NS(STEP_NS)
    ) dut (
        .vin(vin),
        .trim(trim),
        .vout(vout)
    );

    ifpass_measure measure ();

    event never;

    task automatic fail(input string message);
        $display("probe: %s", message);
        $finish_and_return(1);
        @(never);
    endtask

    // plusargs
    task automatic real_argument(input string name, output real value);
        string text, rest;
        if (!$value$plusargs({name, "=%s"}, text))
            fail({"missing +", name, "="});
        if ($sscanf(text, "%g%s", value, rest) != 1 || !measure.finite(value))
            fail({"+", name, "=", text, " is not a finite number"});
    endtask

    task automatic integer_argument(input string name, output integer value);
        string text, rest;
        if (!$value$plusargs({name, "=%s"}, text))
            fail({"missing +", name, "="});
        if ($sscanf(text, "%d%s", value, rest) != 1 || $isunknown(value))
            fail({"+", name, "=", text, " is not an integer"});
    endtask

    task automatic open_output(output integer file);
        string path;
        if (!$value$plusargs("out=%s", path) || path == "")
            fail("missing +out=");
        file = $fopen(path, "w");
        if (file == 0)
            fail({"cannot open ", path, " for writing"});
    endtask

    task automatic read_code();
        integer code;
        integer_argument("code", code);
        if (code < 0 || code > 63)
            fail($sformatf("+code=%0d is outside 0 to 63", code));
        trim = code[5:0];
    endtask

    // Impulse response and its gain on a linear grid, like ngspice's ac lin
    task automatic response();
        real start_hz, stop_hz, frequency, value, tau_s;
        integer points, file, samples, index;

        read_code();
        real_argument("fstart", start_hz);
        real_argument("fstop", stop_hz);
        integer_argument("points", points);
        if (!(start_hz > 0.0 && stop_hz > start_hz && stop_hz < 0.5 / STEP_S && points >= 2))
            fail($sformatf("the sweep %g to %g Hz in %0d points does not fit below %g Hz",
                           start_hz, stop_hz, points, 0.5 / STEP_S));
        open_output(file);

        // The model reads vin one step after it is assigned, so the impulse lasts one step.
        vin <= VCM + IMPULSE_V;
        #(STEP_NS);
        vin <= VCM;
        #(STEP_NS);
        tau_s = dut.q / (PI * dut.f0_hz);
        if (!(measure.finite(tau_s) && tau_s > 0.0))
            fail($sformatf("code %0d gives f0 %g Hz and Q %g", trim, dut.f0_hz, dut.q));
        samples = $rtoi(RECORD_TAUS * tau_s / STEP_S) + 1;
        if (samples > measure.RECORD_SIZE)
            fail($sformatf("the response needs %0d samples, more than %0d", samples,
                           measure.RECORD_SIZE));

        measure.clear(STEP_S);
        for (index = 0; index < samples; index = index + 1) begin
            value = (vout - VCM) / IMPULSE_V;
            if (!measure.finite(value))
                fail($sformatf("sample %0d of the response is %g", index, vout));
            void'(measure.add(value));
            #(STEP_NS);
        end

        for (index = 0; index < points; index = index + 1) begin
            frequency = start_hz + (stop_hz - start_hz) * index / (points - 1);
            value = measure.gain(frequency);
            if (!(measure.finite(value) && value > 0.0))
                fail($sformatf("the gain at %g Hz is %g", frequency, value));
            $fdisplay(file, "%.9e %.9e", frequency, 20.0 * $log10(value));
        end
        $fclose(file);
    endtask

    // Tone from t = 0 and vout at every step up to the stop time
    task automatic tone();
        real frequency, amplitude, stop_s, time_s;
        integer file, steps, index;

        read_code();
        real_argument("frequency", frequency);
        real_argument("amplitude", amplitude);
        real_argument("stop", stop_s);
        if (!(frequency > 0.0 && frequency < 0.5 / STEP_S && amplitude >= 0.0 && stop_s > 0.0))
            fail($sformatf("a tone of %g V at %g Hz for %g s cannot be run", amplitude, frequency,
                           stop_s));
        steps = $rtoi(stop_s / STEP_S + 1.0e-6);
        open_output(file);

        for (index = 0; index <= steps; index = index + 1) begin
            time_s = index * STEP_S;
            vin <= VCM + amplitude * $sin(2.0 * PI * frequency * time_s);
            if (!measure.finite(vout))
                fail($sformatf("vout is %g at %g s", vout, time_s));
            $fdisplay(file, "%.12e %.12e", time_s, vout);
            #(STEP_NS);
        end
        $fclose(file);
    endtask

    initial begin
        string mode;
        if (!$value$plusargs("mode=%s", mode))
            fail("missing +mode=response or +mode=tone");
        if (mode == "response")
            response();
        else if (mode == "tone")
            tone();
        else
            fail({"+mode=", mode, " is neither response nor tone"});
        $finish_and_return(0);
    end
endmodule
