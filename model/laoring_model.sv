// Laoring loop model

module laoring_model (
    input  logic clk,
    input  logic reset,
    input  logic ring,
    input  logic kick,
    input  real  x,
    output int   y,
    output real  j,
    output real  i1
);

    // Capacitor ratios C1/Cf1, CT/Cf1 and C2/Cf2
    real a_in = 0.5;
    real c_t = 1.0;
    real b_2 = 2.0;

    // OTAs
    // A gain of 1e300 makes both finite-gain terms exactly 1 in double precision,
    // and a time constant of 0 settles every step within its phase.
    real gain1 = 1e300;
    real gain2 = 1e300;
    real beta1 = 1.0 / 3.0;
    real beta2 = 1.0 / 3.0;
    real tau1_ns = 0.0;
    real tau2_ns = 0.0;
    real slew1_v_per_ns = 1e300;
    real slew2_v_per_ns = 1e300;
    real t1_ns = 36.0;
    real t2_ns = 36.0;

    // Sampler, quantizer and DAC
    real h3 = 0.0;
    real thr [1:8] = '{-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7};
    real dac_p [1:8] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
    real dac_n [1:8] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
    int kick_lsb = 3;

    // Noise, rms a clock
    int noise = 0;
    int seed = 1;
    real noise_in_v = 0.0;
    real noise_c2_v = 0.0;
    real noise_t_v = 0.0;
    real noise_ota1_v = 0.0;
    real noise_ota2_v = 0.0;

    localparam logic [8:1] MID_SCALE = 8'b0000_1111;

    logic [8:1] q;
    logic [8:1] q_last;
    logic [8:1] q_before;
    logic [8:1] kick_units;
    int draw_seed;
    real dac [256];
    real p1, g1, p2, g2;
    real n_in, n_t, n_ota1, n_c2, n_ota2;
    real xs, dac_in, step1, step2, target1, target2;

    // Draw a Gaussian sample of the given rms
    // $dist_normal returns an integer, so it draws in millionths of the rms. Its
    // algorithm is the one that IEEE 1364 gives, so every simulator draws the same.
    function real gauss(input real rms);
        return rms * $dist_normal(draw_seed, 0, 1000000) * 1e-6;
    endfunction

    // Sum the DAC units in input-referred volts
    function real dac_volts(input logic [8:1] units);
        real sum;
        sum = 0.0;
        for (int k = 1; k <= 8; k++)
            sum += (units[k] ? 1.0 : -1.0) * (dac_p[k] + dac_n[k]);
        return 0.05 * sum;
    endfunction

    // Finite-gain integrator
    // Charge at the summing node vg = -v/A holds from one phase to the next:
    //   Cf (1 + 1/A) v[n] + (Cs/A) v[n] = Cf (1 + 1/A) v[n-1] + Cs u[n]
    // and with 1/beta = 1 + Cs/Cf this gives v[n] = p v[n-1] + g (Cs/Cf) u[n], where
    //   p = (1 + 1/A) / (1 + 1/(A beta)),   g = 1 / (1 + 1/(A beta))
    function real pole(input real gain, input real beta);
        return (1.0 + 1.0 / gain) / (1.0 + 1.0 / (gain * beta));
    endfunction

    function real charge_gain(input real gain, input real beta);
        return 1.0 / (1.0 + 1.0 / (gain * beta));
    endfunction

    // Settle one phase
    // A step above SR tau slews until the error is SR tau, where the exponential's
    // slope equals the slew rate, and then settles. The error left stays in the
    // state, because the hold phase does not finish it: on the extracted core at
    // tt, o2 moved by under 1 mV over the phase 1 after a 0.58 V step that had
    // 2 mV left to settle.
    function real settle(input real start, input real target, input real tau,
                         input real slew, input real time_ns);
        real size, slewing, error;
        size = (target > start) ? target - start : start - target;
        if (tau <= 0.0)
            return target;
        if (size <= slew * tau) begin
            error = size * $exp(-time_ns / tau);
        end else begin
            slewing = (size - slew * tau) / slew;
            if (time_ns <= slewing)
                error = size - slew * time_ns;
            else
                error = slew * tau * $exp(-(time_ns - slewing) / tau);
        end
        return (target > start) ? target - error : target + error;
    endfunction

    always @(posedge clk) begin
        if (reset) begin
            i1 = 0.0;
            j = 0.0;
            y = 0;
            q_last = MID_SCALE;
            q_before = MID_SCALE;
            kick_units = 8'hFF >> (4 - kick_lsb);
            draw_seed = seed;
            n_in = 0.0;
            n_t = 0.0;
            n_ota1 = 0.0;
            n_c2 = 0.0;
            n_ota2 = 0.0;

            // Tabulate the DAC and the finite-gain terms
            // Icarus spends microseconds on every loop pass, so the loop runs once here.
            for (int units = 0; units < 256; units++)
                dac[units] = dac_volts(8'(units));
            p1 = pole(gain1, beta1);
            g1 = charge_gain(gain1, beta1);
            p2 = pole(gain2, beta2);
            g2 = charge_gain(gain2, beta2);
        end else begin
            // Draw the noise
            if (noise != 0) begin
                n_in = gauss(noise_in_v);
                n_t = gauss(noise_t_v);
                n_ota1 = gauss(noise_ota1_v);
                n_c2 = gauss(noise_c2_v);
                n_ota2 = gauss(noise_ota2_v);
            end

            // Sample the input
            xs = x + h3 * x * x * x + n_in;

            // Pick the DAC units, the code of two clocks ago or the test mux
            if (ring)
                dac_in = dac[kick ? kick_units : MID_SCALE];
            else
                dac_in = dac[q_before];

            // INT1 in phase 1
            // The eight Cd units add up to C1, so a_in scales the DAC as well.
            step1 = a_in * (xs + dac_in) - c_t * (j + n_t);
            target1 = p1 * i1 + g1 * step1;
            i1 = settle(i1, target1, tau1_ns, slew1_v_per_ns, t1_ns) + n_ota1;

            // INT2 in phase 2
            step2 = b_2 * (i1 + n_c2);
            target2 = p2 * j + g2 * step2;
            j = settle(j, target2, tau2_ns, slew2_v_per_ns, t2_ns) + n_ota2;

            // Quantize J
            q = {j > thr[8], j > thr[7], j > thr[6], j > thr[5], j > thr[4], j > thr[3], j > thr[2], j > thr[1]};
            y = $countones(q) - 4;
            q_before = q_last;
            q_last = q;
        end
    end

endmodule
