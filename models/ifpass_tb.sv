// Self-checking testbench of the filter model against the closed-form biquad

module ifpass_tb;
    timeunit 1ns;
    timeprecision 1ps;

    // Every parameter is away from its default. At code 17 a law linear in f0 instead of 1/f0
    // is 4.2 % off, Q and gain change by about 1.6 times between the codes (a Q linear in the
    // code misses 1/Q linear in f0 by 0.4 % there), and a gain above 1 at code A gives the
    // second section a larger tone than the first.
    localparam real VCM = 0.75;
    localparam real CODE_A = 6.0;
    localparam real CODE_B = 50.0;
    localparam real F0_A_HZ = 24.0e6;
    localparam real F0_B_HZ = 15.0e6;
    localparam real Q_A = 3.0;
    localparam real Q_B = 5.0;
    localparam real GAIN_A = 1.25;
    localparam real GAIN_B = 0.8;
    localparam real STEP_NS = 0.2;
    localparam real EVEN_A2 = 0.8;
    localparam real ODD_A3 = 4.0;

    // Tolerances. After prewarping the peak is at f0 to 1e-7 and the -3 dB centre to 2e-6, so
    // 1e-5 also catches a transform that is not prewarped (8e-5 at code A). The transform
    // narrows the band by sin(2 theta) / (2 theta) with theta = pi f0 T, so Q reads 1.5e-4 high.
    localparam real F0_TOLERANCE = 1.0e-5;
    localparam real Q_TOLERANCE = 1.0e-3;
    localparam real GAIN_TOLERANCE_DB = 0.005;
    localparam real SKIRT_TOLERANCE_DB = 0.02;
    localparam real HD_TOLERANCE_DB = 0.05;
    localparam real MEASURE_TOLERANCE = 1.0e-6;

    localparam real PI = 3.14159265358979323846;
    localparam real STEP_S = STEP_NS * 1.0e-9;
    localparam real IMPULSE_V = 1.0e-5;
    localparam real RECORD_TAUS = 20.0;

    // The tone sits at F0_A_HZ, where 1250 steps hold exactly 6 periods. At these amplitudes
    // what the closed form leaves out is below 0.01 dB: the compression of the fundamental,
    // 3/4 A3 A^2 (1 + G^2), and the warping of |H(3 f0)| by the bilinear transform.
    localparam integer TONE_WINDOW = 2500;
    localparam integer TONE_SETTLE = 6250;
    localparam real EVEN_AMPLITUDE = 0.04;
    localparam real ODD_AMPLITUDE = 0.01;

    real even_vin = VCM;
    real odd_vin = VCM;
    logic [5:0] even_trim = 6'd6;
    logic [5:0] odd_trim = 6'd6;
    real even_vout, odd_vout;

    ifpass #(
        .VCM(VCM), .CODE_A(CODE_A), .CODE_B(CODE_B), .F0_A_HZ(F0_A_HZ), .F0_B_HZ(F0_B_HZ),
        .Q_A(Q_A), .Q_B(Q_B), .GAIN_A(GAIN_A), .GAIN_B(GAIN_B), .A2(EVEN_A2), .A3(0.0),
        .STEP_NS(STEP_NS)
    ) even (
        .vin(even_vin),
        .trim(even_trim),
        .vout(even_vout)
    );

    ifpass #(
        .VCM(VCM), .CODE_A(CODE_A), .CODE_B(CODE_B), .F0_A_HZ(F0_A_HZ), .F0_B_HZ(F0_B_HZ),
        .Q_A(Q_A), .Q_B(Q_B), .GAIN_A(GAIN_A), .GAIN_B(GAIN_B), .A2(0.0), .A3(ODD_A3),
        .STEP_NS(STEP_NS)
    ) odd (
        .vin(odd_vin),
        .trim(odd_trim),
        .vout(odd_vout)
    );

    ifpass_measure measure ();

    integer checks = 0;
    integer failures = 0;

    // checks
    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    task automatic check(input string name, input bit ok, input string detail);
        checks = checks + 1;
        if (!ok)
            failures = failures + 1;
        $display("ifpass_tb: %-44s %s  %s", name, ok ? "ok  " : "FAIL", detail);
    endtask

    task automatic check_relative(input string name, input real value, input real expected,
                                  input real tolerance);
        real error;
        error = value / expected - 1.0;
        check(name, finite(value) && error <= tolerance && error >= -tolerance,
              $sformatf("%.9g against %.9g, %.2e off, %.1e allowed", value, expected, error,
                        tolerance));
    endtask

    task automatic check_db(input string name, input real value_db, input real expected_db,
                            input real tolerance_db);
        real error;
        error = value_db - expected_db;
        check(name, finite(value_db) && error <= tolerance_db && error >= -tolerance_db,
              $sformatf("%.4f dB against %.4f dB, %.4f dB allowed", value_db, expected_db,
                        tolerance_db));
    endtask

    function automatic string found();
        return $sformatf("peak %g Hz, -3 dB points %g and %g Hz", measure.peak_hz, measure.low_hz,
                         measure.high_hz);
    endfunction

    // closed form
    function automatic real law_fraction(input real code);
        return (code - CODE_A) / (CODE_B - CODE_A);
    endfunction

    function automatic real law_f0(input real code);
        return 1.0 / (1.0 / F0_A_HZ + law_fraction(code) * (1.0 / F0_B_HZ - 1.0 / F0_A_HZ));
    endfunction

    function automatic real law_along(input real code);
        return (law_f0(code) - F0_A_HZ) / (F0_B_HZ - F0_A_HZ);
    endfunction

    function automatic real law_q(input real code);
        return 1.0 / (1.0 / Q_A + law_along(code) * (1.0 / Q_B - 1.0 / Q_A));
    endfunction

    function automatic real law_gain(input real code);
        return law_q(code) * (GAIN_A / Q_A + law_along(code) * (GAIN_B / Q_B - GAIN_A / Q_A));
    endfunction

    // |H| of the two sections, GAIN^2 (w0/Q)^2 w^2 / ((w0^2 - w^2)^2 + (w0 w / Q)^2)
    function automatic real cascade_gain(input real code, input real frequency_hz);
        real w0, w, q;
        w0 = 2.0 * PI * law_f0(code);
        w = 2.0 * PI * frequency_hz;
        q = law_q(code);
        return law_gain(code) ** 2 * (w0 / q) ** 2 * w * w
               / ((w0 * w0 - w * w) ** 2 + (w0 * w / q) ** 2);
    endfunction

    // Harmonic n of a section at f0 is H(n f0) = G / (1 + j b) with b = Q (n - 1/n). The second
    // section adds its own term to the first's, which it filters once more, so
    // HDn = (An A^(n-1) / 2^(n-1)) |H(n f0)| |H(n f0) + G^n| / G^2 to first order in An.
    function automatic real harmonic_distortion(input integer n, input real coefficient,
                                                input real amplitude, input real code);
        real g, b, real_part, imaginary_part;
        g = law_gain(code);
        b = law_q(code) * (n - 1.0 / n);
        real_part = g / (1.0 + b * b);
        imaginary_part = -g * b / (1.0 + b * b);
        return coefficient * amplitude ** (n - 1) / 2.0 ** (n - 1)
               * $sqrt(real_part ** 2 + imaginary_part ** 2)
               * $sqrt((real_part + g ** n) ** 2 + imaginary_part ** 2) / (g * g);
    endfunction

    // A two-pole resonator r^n sin((n + 1) theta) / sin(theta) has 1 / |D| for its response,
    // |D|^2 = ((1 + r^2) c - 2 r cos(theta))^2 + (1 - r^2)^2 (1 - c^2) with c = cos(w T),
    // which peaks at c = (1 + r^2) cos(theta) / (2 r).
    function automatic real resonator_power(input real r, input real theta, input real c);
        return ((1.0 + r * r) * c - 2.0 * r * $cos(theta)) ** 2
               + (1.0 - r * r) ** 2 * (1.0 - c * c);
    endfunction

    function automatic real resonator_edge(input real r, input real theta, input real sign);
        real peak_c, level, a, b, c;
        peak_c = (1.0 + r * r) * $cos(theta) / (2.0 * r);
        level = resonator_power(r, theta, peak_c) * $pow(10.0, 0.3);
        a = 4.0 * r * r;
        b = -4.0 * r * (1.0 + r * r) * $cos(theta);
        c = 4.0 * r * r * $cos(theta) ** 2 + (1.0 - r * r) ** 2 - level;
        return $acos((-b + sign * $sqrt(b * b - 4.0 * a * c)) / (2.0 * a)) / (2.0 * PI * STEP_S);
    endfunction

    // Resonator samples scaled to a peak gain of height, added to the record or replacing it
    task automatic fill_resonator(input real r, input real frequency_hz, input real height,
                                  input integer count, input bit append);
        real theta, weight;
        integer n;
        theta = 2.0 * PI * frequency_hz * STEP_S;
        weight = height
                 * $sqrt(resonator_power(r, theta, (1.0 + r * r) * $cos(theta) / (2.0 * r)));
        if (!append)
            measure.clear(STEP_S);
        for (n = 0; n < count; n = n + 1) begin
            if (append)
                measure.record[n] = measure.record[n]
                                    + weight * $pow(r, n) * $sin((n + 1) * theta) / $sin(theta);
            else
                void'(measure.add(weight * $pow(r, n) * $sin((n + 1) * theta) / $sin(theta)));
        end
    endtask

    // watch on every output sample
    bit watching = 1;
    integer nonfinite_samples = 0;

    always begin
        #(STEP_NS);
        if (watching && !(finite(even_vout) && finite(odd_vout)))
            nonfinite_samples = nonfinite_samples + 1;
    end

    task automatic steps(input integer count);
        repeat (count) #(STEP_NS);
    endtask

    // Impulse response of the even instance at one code, normalised to the impulse
    task automatic record_response(input integer code);
        integer samples, n;
        even_trim = code;
        steps(4);
        even_vin <= VCM + IMPULSE_V;
        steps(1);
        even_vin <= VCM;
        steps(1);
        samples = $rtoi(RECORD_TAUS * law_q(code) / (PI * law_f0(code)) / STEP_S) + 1;
        measure.clear(STEP_S);
        for (n = 0; n < samples; n = n + 1) begin
            void'(measure.add((even_vout - VCM) / IMPULSE_V));
            steps(1);
        end
    endtask

    // measurement known answers
    real a_values [0:1] = '{0.995, -0.995};
    real dft_frequencies [0:2] = '{1.0e6, 20.0e6, 300.0e6};

    task automatic test_measurement();
        real a, theta, value, expected;
        integer n;

        // a^n has 1 / |1 - a exp(-j w T)| for its transform
        foreach (a_values[index]) begin
            a = a_values[index];
            measure.clear(STEP_S);
            for (n = 0; n < 9000; n = n + 1)
                void'(measure.add($pow(a, n)));
            foreach (dft_frequencies[other]) begin
                theta = 2.0 * PI * dft_frequencies[other] * STEP_S;
                expected = 1.0 / $sqrt(1.0 - 2.0 * a * $cos(theta) + a * a);
                check_relative($sformatf("dft of %g^n at %g MHz", a, dft_frequencies[other] / 1e6),
                               measure.gain(dft_frequencies[other]), expected, 1.0e-9);
            end
        end

        // harmonics of a tone over 6 periods, after an offset into the record
        theta = 2.0 * PI * F0_A_HZ * STEP_S;
        measure.clear(STEP_S);
        for (n = 0; n < 1400; n = n + 1)
            void'(measure.add(0.05 + 0.3 * $cos(theta * n + 0.4)
                              + 0.003 * $cos(2.0 * theta * n + 1.0)
                              - 0.0012 * $cos(3.0 * theta * n - 2.0)));
        check_relative("tone amplitude", measure.amplitude(F0_A_HZ, 150, 1250), 0.3, 1.0e-9);
        check_relative("tone second harmonic", measure.amplitude(2.0 * F0_A_HZ, 150, 1250), 0.003,
                       1.0e-9);
        check_relative("tone third harmonic", measure.amplitude(3.0 * F0_A_HZ, 150, 1250), 0.0012,
                       1.0e-9);

        // resonator peak and -3 dB points
        fill_resonator(0.995, 20.0e6, 1.0, 6000, 0);
        theta = 2.0 * PI * 20.0e6 * STEP_S;
        value = (1.0 + 0.995 ** 2) * $cos(theta) / (2.0 * 0.995);
        check("resonator found", measure.find_response(5.0e6, 60.0e6, 61), found());
        check_relative("resonator peak frequency", measure.peak_hz,
                       $acos(value) / (2.0 * PI * STEP_S), MEASURE_TOLERANCE);
        check_relative("resonator peak gain", measure.peak_gain, 1.0, MEASURE_TOLERANCE);
        check_relative("resonator lower -3 dB point", measure.low_hz,
                       resonator_edge(0.995, theta, 1.0), MEASURE_TOLERANCE);
        check_relative("resonator upper -3 dB point", measure.high_hz,
                       resonator_edge(0.995, theta, -1.0), MEASURE_TOLERANCE);

        // the higher of two peaks, in both orders
        fill_resonator(0.995, 15.0e6, 1.0, 6000, 0);
        fill_resonator(0.995, 35.0e6, 1.5, 6000, 1);
        check("higher peak above the lower one",
              measure.find_response(5.0e6, 60.0e6, 61) && measure.peak_hz > 30.0e6
              && measure.peak_hz < 40.0e6, found());
        fill_resonator(0.995, 15.0e6, 1.5, 6000, 0);
        fill_resonator(0.995, 35.0e6, 1.0, 6000, 1);
        check("higher peak below the lower one",
              measure.find_response(5.0e6, 60.0e6, 61) && measure.peak_hz > 10.0e6
              && measure.peak_hz < 20.0e6, found());

        // garbled records and requests
        fill_resonator(0.995, 20.0e6, 1.0, 6000, 0);
        check("peak below the search fails", !measure.find_response(21.0e6, 60.0e6, 61), found());
        check("peak above the search fails", !measure.find_response(5.0e6, 19.0e6, 61), found());
        check("reversed search range fails", !measure.find_response(60.0e6, 5.0e6, 61), found());
        check("-3 dB point beyond the search fails", !measure.find_response(10.0e6, 22.0e6, 61),
              found());
        value = measure.amplitude(20.0e6, 5000, 1001);
        check("window beyond the record fails", !finite(value), $sformatf("%g", value));
        value = measure.gain(-1.0e6);
        check("negative frequency fails", !finite(value), $sformatf("%g", value));
        measure.record[3000] = 0.0 / 0.0;
        value = measure.gain(20.0e6);
        check("NaN sample fails the gain", !finite(value), $sformatf("%g", value));
        check("NaN sample fails the search", !measure.find_response(5.0e6, 60.0e6, 61), found());
        measure.record[3000] = 0.0;
        measure.length = 5999;
        measure.record[5998] = 1.0 / 0.0;
        value = measure.gain(20.0e6);
        check("infinite last sample fails the gain", !finite(value), $sformatf("%g", value));
        value = measure.amplitude(20.0e6, 4000, 1999);
        check("infinite sample fails the amplitude", !finite(value), $sformatf("%g", value));
        measure.clear(STEP_S);
        value = measure.gain(20.0e6);
        check("empty record fails", !finite(value), $sformatf("%g", value));
    endtask

    // f0, Q and gain of the cascade at one code. The -3 dB points are 3.0 dB down, where each
    // section is 1.5 dB down, so the bandwidth is sqrt(10^0.15 - 1) f0 / Q = 0.6423 f0 / Q.
    task automatic test_response(input integer code);
        real f0, centre, q;
        string at;
        at = $sformatf("code %0d", code);
        record_response(code);
        f0 = law_f0(code);
        check({at, " response found"}, measure.find_response(5.0e6, 60.0e6, 61), found());
        centre = $sqrt(measure.low_hz * measure.high_hz);
        q = centre * $sqrt($pow(10.0, 0.15) - 1.0) / (measure.high_hz - measure.low_hz);
        check_relative({at, " f0 at the peak"}, measure.peak_hz, f0, F0_TOLERANCE);
        check_relative({at, " f0 at the -3 dB centre"}, centre, f0, F0_TOLERANCE);
        check_relative({at, " Q from the -3 dB bandwidth"}, q, law_q(code), Q_TOLERANCE);
        check_db({at, " gain at f0"}, db(measure.peak_gain), db(law_gain(code) ** 2),
                 GAIN_TOLERANCE_DB);
        check_db({at, " gain at f0 / 1.5"}, db(measure.gain(f0 / 1.5)),
                 db(cascade_gain(code, f0 / 1.5)), SKIRT_TOLERANCE_DB);
        check_db({at, " gain at 1.5 f0"}, db(measure.gain(1.5 * f0)),
                 db(cascade_gain(code, 1.5 * f0)), SKIRT_TOLERANCE_DB);
    endtask

    // HD2 of the even instance and HD3 of the odd one, tones at f0 of code A
    task automatic test_distortion();
        real even_record [0:TONE_WINDOW - 1];
        real odd_record [0:TONE_WINDOW - 1];
        real fundamental, ratio;
        integer n;

        even_trim = CODE_A;
        odd_trim = CODE_A;
        steps(4);
        for (n = 0; n < TONE_SETTLE + TONE_WINDOW; n = n + 1) begin
            even_vin <= VCM + EVEN_AMPLITUDE * $sin(2.0 * PI * F0_A_HZ * n * STEP_S);
            odd_vin <= VCM + ODD_AMPLITUDE * $sin(2.0 * PI * F0_A_HZ * n * STEP_S);
            if (n >= TONE_SETTLE) begin
                even_record[n - TONE_SETTLE] = even_vout;
                odd_record[n - TONE_SETTLE] = odd_vout;
            end
            steps(1);
        end
        even_vin <= VCM;
        odd_vin <= VCM;

        measure.clear(STEP_S);
        for (n = 0; n < TONE_WINDOW; n = n + 1)
            void'(measure.add(even_record[n]));
        fundamental = measure.amplitude(F0_A_HZ, 0, TONE_WINDOW);
        check_db("even tone gain", db(fundamental / EVEN_AMPLITUDE), db(GAIN_A ** 2),
                 GAIN_TOLERANCE_DB);
        ratio = measure.amplitude(2.0 * F0_A_HZ, 0, TONE_WINDOW) / fundamental;
        check_db("even tone HD2", db(ratio),
                 db(harmonic_distortion(2, EVEN_A2, EVEN_AMPLITUDE, CODE_A)), HD_TOLERANCE_DB);
        check_relative("even tone output level",
                       measure.dft_magnitude(0.0, 0, TONE_WINDOW) / TONE_WINDOW, VCM, 1.0e-6);

        measure.clear(STEP_S);
        for (n = 0; n < TONE_WINDOW; n = n + 1)
            void'(measure.add(odd_record[n]));
        fundamental = measure.amplitude(F0_A_HZ, 0, TONE_WINDOW);
        ratio = measure.amplitude(3.0 * F0_A_HZ, 0, TONE_WINDOW) / fundamental;
        check_db("odd tone HD3", db(ratio),
                 db(harmonic_distortion(3, ODD_A3, ODD_AMPLITUDE, CODE_A)), HD_TOLERANCE_DB);
        ratio = measure.amplitude(2.0 * F0_A_HZ, 0, TONE_WINDOW) / fundamental;
        check("odd tone has no HD2", finite(ratio) && ratio < 3.0e-8,
              $sformatf("%.1f dBc, below -150 dBc required", db(ratio)));
    endtask

    // an unknown trim bit and a non-finite input
    task automatic test_faults();
        integer earlier_errors;
        watching = 0;
        $display("ifpass_tb: the next three model errors are expected");

        earlier_errors = odd.error_count;
        odd_trim = 6'b0x0110;
        steps(3);
        check("x on trim gives NaN", odd_vout != odd_vout, $sformatf("%g", odd_vout));
        steps(10);
        check("x on trim reports one error",
              odd.error_count == earlier_errors + 1 && odd_vout != odd_vout,
              $sformatf("%0d errors", odd.error_count - earlier_errors));
        odd_trim = 6'b000110;
        steps(3);
        check("known trim recovers", finite(odd_vout), $sformatf("%g", odd_vout));

        earlier_errors = odd.error_count;
        odd_trim = 6'bz00110;
        steps(3);
        check("z on trim gives NaN and one error",
              odd_vout != odd_vout && odd.error_count == earlier_errors + 1,
              $sformatf("%g, %0d errors", odd_vout, odd.error_count - earlier_errors));
        odd_trim = 6'b000110;

        earlier_errors = odd.error_count;
        odd_vin <= 0.0 / 0.0;
        steps(3);
        odd_vin <= 1.0 / 0.0;
        steps(3);
        check("non-finite vin gives NaN and one error",
              odd_vout != odd_vout && odd.error_count == earlier_errors + 1,
              $sformatf("%g, %0d errors", odd_vout, odd.error_count - earlier_errors));
        odd_vin <= VCM;
        steps(3);
        check("finite vin recovers", odd_vout == VCM, $sformatf("%.15g", odd_vout));
        watching = 1;
    endtask

    initial begin
        steps(4);
        check("output at rest is VCM", even_vout == VCM && odd_vout == VCM,
              $sformatf("%.15g and %.15g", even_vout, odd_vout));

        test_measurement();
        test_response(CODE_A);
        test_response(17);
        test_response(CODE_B);
        test_distortion();
        check("no non-finite output sample", nonfinite_samples == 0,
              $sformatf("%0d samples", nonfinite_samples));
        test_faults();

        if (failures == 0) begin
            $display("ifpass_tb: PASS (%0d checks)", checks);
            $finish_and_return(0);
        end else begin
            $display("ifpass_tb: FAIL (%0d of %0d checks)", failures, checks);
            $finish_and_return(1);
        end
    end
endmodule
