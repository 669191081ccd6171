// tidora_model: real-number model of the converter's analog part, one conversion a rising clk edge.
// It makes th[64:1] and kreg[1:0] for the back-end (rtl/tidora_backend.sv), which makes the code.
//
// Equations (times in ns, voltages in V):
//   Sampling gate, first order:  the top plate follows vin through tau(v) = TAU0 + TAU1 (v - 0.8 V). Its
//     time constant (0.2-0.4 ns) is far shorter than a near-Nyquist input's period (125 ns), so the sampled
//     value is vin delayed by tau: v_s = vin(t_s - tau(v_s)), solved by two fixed-point steps. The error of
//     that reading, (w tau)^2 / 2 of the amplitude, is under 0.03 mV.
//   kT/C:  each converter's sampled value carries a normal term of KTC_V rms.
//   Flash: klo = vin(t_s + T_STROBE) > vrefn + 3/8 (vrefp - vrefn) + FLASH_OFF_LO, khi likewise at 5/8
//     with FLASH_OFF_HI; the input moves on between the sampling instant and the strobe. k = klo + khi.
//   Pulse of converter c, from the ramp's start:
//     t_c = T_OFF_c + A_c u (1 + B_c u),  u = V - VTRIP_c - ([k >= 1] S1_c + [k >= 2] S2_c) / A_c
//     A = (C + Cp)/I, S = C_s 0.4 V / I for each switched unit (so S/A is the unit's shift in volts), u the
//     ramp's length in volts from the shifted top plate to the trip, B the ramp's curvature (the sink's and
//     the ZCD gate's change with the top plate's voltage). With B = 0 this is
//     t = t_off + (C + Cp)(V - V_trip)/I - k C_s 0.4 V / I. lo samples vrefn with k = 0, mid samples vrefp with
//     k = 2, in samples vin with k from the flash. The in converter's shift moves the lo and mid pulses
//     through the shared references and sink reference: T_OFF_LO and T_OFF_MID are given for each k of in.
//   Noise of a pulse: sink current noise integrated over the ramp, variance SINK_RATE (ns^2 per ns) times
//     the pulse's length, and the ZCD's, ZCD_NS rms at the trip. The sinks' shared reference adds a current
//     error g (SINK_GAIN rms, drawn once a conversion) common to the three: t_in and t_lo become (1 - g) of
//     theirs, and the line keeps the span it had without g, since the loop follows g only below its
//     bandwidth (the bench leaves that part out of SINK_GAIN).
//   Line at lock: tap i at t_lo + (i + d_i) T_L / 64 + j_i, T_L = (t_mid - t_lo)(1 + PHASE_ERR_LSB / 64).
//     d_i is the line's static spacing error (stage errors of TAP_SPREAD_LSB rms drawn once, summed along
//     the line, with lock taking their sum out at tap 64); j_i is jitter accumulated along the line, a
//     random walk whose rms at tap 64 is JIT64_NS. The launch path's delay is common to the taps and the
//     reference, so it is left out.
//   Samplers: th[i] = 1 when tap i comes before the input pulse falls, the pulse seen APERTURE_NS late.
// Outputs change T_DONE after the edge (done), inside the period; the back-end takes them at the next edge.
// Noise is drawn with $dist_normal from the fixed SEED. Left out: the sampler's metastability, the flash's
// noise, the references' droop, the DLL's loop dynamics (the line is at lock), and the abort path.
`timescale 1ns / 1ps
module tidora_model #(
    // converter trio (fitted by benches/adc_model.py from its block runs; defaults: tt, first cut)
    parameter real A_IN         = 58.3,     // (C + Cp)/I, ns/V
    parameter real A_LO         = 58.3,
    parameter real A_MID        = 58.3,
    parameter real B_IN         = 0.0,      // ramp curvature, 1/V
    parameter real B_LO         = 0.0,
    parameter real B_MID        = 0.0,
    parameter real VTRIP_IN     = 0.42,     // top plate at the pulse's fall, V
    parameter real VTRIP_LO     = 0.42,
    parameter real VTRIP_MID    = 0.42,
    parameter real T_OFF_IN     = 5.0,      // delay from the ramp's start at V = VTRIP, ns
    parameter real T_OFF_LO_K0  = 5.0,      // lo's, with the in converter at k = 0, 1, 2
    parameter real T_OFF_LO_K1  = 5.0,
    parameter real T_OFF_LO_K2  = 5.0,
    parameter real T_OFF_MID_K0 = 5.0,      // mid's, likewise
    parameter real T_OFF_MID_K1 = 5.0,
    parameter real T_OFF_MID_K2 = 5.0,
    parameter real S1_IN        = 5.83,     // shift of switched unit 1, C_s 0.4 V / I, ns
    parameter real S2_IN        = 5.83,
    parameter real S1_MID       = 5.83,
    parameter real S2_MID       = 5.83,
    // sampling gate
    parameter real TAU0         = 0.24,     // ns at 0.8 V
    parameter real TAU1         = 0.075,    // ns/V
    // flash
    parameter real FLASH_OFF_LO = 0.0,      // V
    parameter real FLASH_OFF_HI = 0.0,
    parameter real T_STROBE     = 1.0,      // strobe after the sampling instant, ns
    // line and samplers
    parameter real PHASE_ERR_LSB = 0.0,     // static phase error at lock, LSB
    parameter real TAP_SPREAD_LSB = 0.0,    // rms error of one stage's delay, LSB
    parameter real APERTURE_NS  = 0.0,      // samplers' d path against the launch path, ns
    parameter real T_DONE       = 40.0,     // outputs valid after the edge, ns
    // noise
    parameter real KTC_V        = 0.0,      // rms on each sampled value, V
    parameter real SINK_RATE    = 0.0,      // ns^2 of pulse variance per ns of ramp
    parameter real SINK_GAIN    = 0.0,      // rms of the three sinks' common relative current error
    parameter real ZCD_NS       = 0.0,      // rms at each trip, ns
    parameter real JIT64_NS     = 0.0,      // rms at tap 64 against t_lo, ns
    parameter integer SEED      = 1,
    parameter integer HISTORY   = 2048      // input samples kept for the sampling gate's lag
) (
    input  logic        clk,
    input  real         vin,
    input  real         vrefp,
    input  real         vrefn,
    output logic [64:1] th,
    output logic [1:0]  kreg
);
    // input history: vin is a real driven in steps; between steps it is read as a straight line
    real    hist_t [0:HISTORY-1];
    real    hist_v [0:HISTORY-1];
    integer count = 0;

    always @(vin) begin
        hist_t[count % HISTORY] = $realtime;
        hist_v[count % HISTORY] = vin;
        count = count + 1;
    end

    function automatic real vin_at(input real t);
        integer j;
        real t0, t1, v0, v1;
        if (count < 1)
            $fatal(1, "tidora_model: no input history at %0.3f ns", t);
        if (t >= hist_t[(count - 1) % HISTORY])
            return hist_v[(count - 1) % HISTORY];     // held since the last step
        for (j = count - 1; j >= 1 && j > count - HISTORY; j = j - 1) begin
            t0 = hist_t[(j - 1) % HISTORY];
            t1 = hist_t[j % HISTORY];
            if (t0 <= t && t <= t1) begin
                v0 = hist_v[(j - 1) % HISTORY];
                v1 = hist_v[j % HISTORY];
                return (t1 > t0) ? v0 + (v1 - v0) * (t - t0) / (t1 - t0) : v1;
            end
        end
        $fatal(1, "tidora_model: input history does not reach back to %0.3f ns", t);
        return 0.0;
    endfunction

    integer seed = SEED;

    function automatic real gauss();
        gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real tau(input real v);
        tau = TAU0 + TAU1 * (v - 0.8);
    endfunction

    function automatic real pulse(input real v, input real a, input real b, input real vtrip, input real t_off,
                                  input real s1, input real s2, input integer k);
        real u;
        u = v - vtrip - ((k >= 1 ? s1 : 0.0) + (k >= 2 ? s2 : 0.0)) / a;
        pulse = t_off + a * u * (1.0 + b * u);
    endfunction

    function automatic real noisy(input real t);
        if (t <= 0.0)
            $fatal(1, "tidora_model: a pulse of %0.3f ns: the top plate starts below its trip", t);
        noisy = t + $sqrt(SINK_RATE * t) * gauss() + ZCD_NS * gauss();
    endfunction

    // static spacing errors of the line, drawn once; lock takes their sum out at tap 64
    real d [0:64];
    initial begin : line_errors
        real e [1:64];
        real sum;
        sum = 0.0;
        for (int i = 1; i <= 64; i++) begin
            e[i] = TAP_SPREAD_LSB * gauss();
            sum = sum + e[i];
        end
        d[0] = 0.0;
        for (int i = 1; i <= 64; i++)
            d[i] = d[i - 1] + e[i] - sum / 64.0;
    end

    initial begin
        th   = '0;
        kreg = '0;
    end

    real    t_s, v_s, v_lo, v_mid, v_f, t_in, t_lo, t_mid, t_line, tap, jit, t_off_lo, t_off_mid, g;
    integer k;
    logic   klo, khi;
    logic [64:1] th_n;

    always @(posedge clk) begin
        t_s = $realtime;
        #(T_STROBE);
        // flash: the input at the strobe against the ladder's taps
        v_f = vin;
        klo = v_f > vrefn + 0.375 * (vrefp - vrefn) + FLASH_OFF_LO;
        khi = v_f > vrefn + 0.625 * (vrefp - vrefn) + FLASH_OFF_HI;
        k = klo + khi;
        // sampled values: the gate's lag on the input, kT/C on all three
        v_s = vin_at(t_s - tau(vin_at(t_s)));
        v_s = vin_at(t_s - tau(v_s)) + KTC_V * gauss();
        v_lo = vrefn + KTC_V * gauss();
        v_mid = vrefp + KTC_V * gauss();
        // pulses from the ramp's start
        case (k)
            0: begin t_off_lo = T_OFF_LO_K0; t_off_mid = T_OFF_MID_K0; end
            1: begin t_off_lo = T_OFF_LO_K1; t_off_mid = T_OFF_MID_K1; end
            default: begin t_off_lo = T_OFF_LO_K2; t_off_mid = T_OFF_MID_K2; end
        endcase
        t_in  = noisy(pulse(v_s, A_IN, B_IN, VTRIP_IN, T_OFF_IN, S1_IN, S2_IN, k));
        t_lo  = noisy(pulse(v_lo, A_LO, B_LO, VTRIP_LO, t_off_lo, 0.0, 0.0, 0));
        t_mid = noisy(pulse(v_mid, A_MID, B_MID, VTRIP_MID, t_off_mid, S1_MID, S2_MID, 2));
        if (t_mid <= t_lo)
            $fatal(1, "tidora_model: mid pulse (%0.3f ns) not after lo (%0.3f ns)", t_mid, t_lo);
        // line at lock, its span without the common sink error; then that error on in and lo
        t_line = (t_mid - t_lo) * (1.0 + PHASE_ERR_LSB / 64.0);
        g = SINK_GAIN * gauss();
        t_in = t_in * (1.0 - g);
        t_lo = t_lo * (1.0 - g);
        // the samplers
        jit = 0.0;
        for (int i = 1; i <= 64; i++) begin
            jit = jit + JIT64_NS / 8.0 * gauss();
            tap = t_lo + (i + d[i]) * t_line / 64.0 + jit;
            th_n[i] = tap < t_in + APERTURE_NS;
        end
        #(T_DONE - T_STROBE);
        th   <= th_n;
        kreg <= {khi, klo};
    end
endmodule
