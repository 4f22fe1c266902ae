// -----------------------------------------------------------------------------
// kustun_vco.va    behavioural LC-tank model of the Kustun VCO
// -----------------------------------------------------------------------------
// Continuous-time only: OpenVAF compiles cross, timer, transition, idtmod and
// absdelay but gets them wrong, so none is used.

`include "constants.vams"
`include "disciplines.vams"

module kustun_vco(tp, tn, vcnt1, vcnt2, amp, pn);
    inout tp, tn;
    input vcnt1, vcnt2;
    output amp, pn;
    electrical tp, tn, vcnt1, vcnt2, amp, pn;
    electrical src, ct, well_p, well_n;
    branch (tp, ct) coil_p;
    branch (tn, ct) coil_n;

    // ---- coil, each half
    parameter real l_half = 1.0e-9  from (0:inf);
    parameter real r_half = 1.53    from [0:inf);

    // ---- varactor bank, each side: C = cj / (1 + vr / phi)^mj + c_overlap
    parameter real cj        = 1.0e-12 from [0:inf);
    parameter real phi       = 0.7     from (0:inf);
    parameter real mj        = 0.4     from (0:1);
    parameter real c_overlap = 0.0     from [0:inf);
    parameter real fc        = 0.5     from (0:1);
    parameter real r_bank    = 1.0     from (0:inf);

    // ---- rest of the tank: each side to ground, and loss across it
    parameter real c_fixed = 1.0e-12 from [0:inf);
    parameter real g_loss  = 0.0     from [0:inf);

    // ---- centre-tap follower: I = beta_f / 2 (Vcnt2 - Vsrc - vt_f)^2
    parameter real beta_f = 0.1  from (0:inf);
    parameter real vt_f   = 0.6;
    parameter real r_f    = 20.0 from [0:inf);
    parameter real c_ct   = 0.0  from [0:inf);

    // ---- cross-coupled pair, each device: beta_p (vov vde - vde^2 / 2)
    parameter real beta_p = 0.05 from (0:inf);
    parameter real vt_p   = 0.6;

    // ---- smoothing of square laws at threshold and at the triode edge
    parameter real v_smooth = 0.05 from (0:inf);

    // ---- Leeson estimate
    parameter real noise_factor = 2.0   from [1:inf);
    parameter real offset       = 1.0e6 from (0:inf);

    real vr_p, vr_n, q_p, q_n, i_follow, id_p, id_n;
    real c_bank, c_side, c_diff, l_diff, r_diff, omega, i_circ, v_diff, amplitude;
    real g_coil, g_bank, rp, ql, power, level;

    // ---- junction charge, linear in C below -fc phi so that forward bias stays finite
    analog function real junction_charge;
        input v, c0, pb, m, f;
        real v, c0, pb, m, f;
        real vb, cb, slope, qb;
        begin
            vb = -f * pb;
            if (v >= vb)
                junction_charge = c0 * pb / (1 - m) * (pow(1 + v / pb, 1 - m) - 1);
            else begin
                cb = c0 * pow(1 - f, -m);
                slope = -m / pb * cb / (1 - f);
                qb = c0 * pb / (1 - m) * (pow(1 - f, 1 - m) - 1);
                junction_charge = qb + cb * (v - vb) + 0.5 * slope * (v - vb) * (v - vb);
            end
        end
    endfunction

    analog function real junction_capacitance;
        input v, c0, pb, m, f;
        real v, c0, pb, m, f;
        begin
            if (v >= -f * pb)
                junction_capacitance = c0 * pow(1 + v / pb, -m);
            else
                junction_capacitance = c0 * pow(1 - f, -m)
                                       * (1 - m / (pb * (1 - f)) * (v + f * pb));
        end
    endfunction

    analog function real overdrive;
        input v, w;
        real v, w;
        overdrive = 0.5 * (v + sqrt(v * v + w * w));
    endfunction

    analog function real device_current;
        input vg, vd, beta, vt, w;
        real vg, vd, beta, vt, w;
        real vov, vde;
        begin
            vov = overdrive(vg - vt, w);
            vde = 0.5 * (vd + vov - sqrt((vd - vov) * (vd - vov) + w * w));
            device_current = beta * (vov * vde - 0.5 * vde * vde);
        end
    endfunction

    analog begin
        // ---- centre tap
        i_follow = 0.5 * beta_f * pow(overdrive(V(vcnt2) - V(src) - vt_f, v_smooth), 2);
        I(src) <+ -i_follow;
        I(src, ct) <+ V(src, ct) / r_f;
        I(ct) <+ ddt(c_ct * V(ct));

        // ---- coil
        V(coil_p) <+ r_half * I(coil_p) + l_half * ddt(I(coil_p));
        V(coil_n) <+ r_half * I(coil_n) + l_half * ddt(I(coil_n));

        // ---- varactor bank, behind its well resistance
        I(vcnt1, well_p) <+ V(vcnt1, well_p) / r_bank;
        I(vcnt1, well_n) <+ V(vcnt1, well_n) / r_bank;
        vr_p = V(well_p) - V(tp);
        vr_n = V(well_n) - V(tn);
        q_p = junction_charge(vr_p, cj, phi, mj, fc) + c_overlap * vr_p;
        q_n = junction_charge(vr_n, cj, phi, mj, fc) + c_overlap * vr_n;
        I(well_p, tp) <+ ddt(q_p);
        I(well_n, tn) <+ ddt(q_n);

        // ---- fixed capacitance and loss
        I(tp) <+ ddt(c_fixed * V(tp));
        I(tn) <+ ddt(c_fixed * V(tn));
        I(tp, tn) <+ g_loss * V(tp, tn);

        // ---- cross-coupled pair
        id_p = device_current(V(tn), V(tp), beta_p, vt_p, v_smooth);
        id_n = device_current(V(tp), V(tn), beta_p, vt_p, v_smooth);
        I(tp) <+ id_p;
        I(tn) <+ id_n;

        // ---- amplitude estimate
        // The small-signal resonance at the common mode weighs the coil's
        // circulating current, so that the tank's energy gives the
        // differential peak amplitude without detecting peaks.
        c_bank = c_overlap + junction_capacitance(V(vcnt1) - V(ct), cj, phi, mj, fc);
        c_side = c_fixed + c_bank;
        c_diff = 0.5 * c_side;
        l_diff = 2 * l_half;
        r_diff = 2 * r_half;
        omega = sqrt(max(1 / (l_diff * c_diff) - pow(r_diff / l_diff, 2), 1.0));
        i_circ = 0.5 * (I(coil_p) - I(coil_n));
        v_diff = V(tp, tn);
        amplitude = sqrt(v_diff * v_diff + pow(omega * l_diff * i_circ, 2));
        V(amp) <+ amplitude;

        // ---- Leeson estimate at offset, 1/df^2 region only (dBc/Hz)
        g_coil = r_diff / (r_diff * r_diff + pow(omega * l_diff, 2));
        g_bank = 0.5 * omega * omega * r_bank * c_bank * c_bank / (1 + pow(omega * r_bank * c_bank, 2));
        rp = 1 / (g_loss + g_coil + g_bank);
        ql = rp * omega * c_diff;
        power = max(amplitude * amplitude / (2 * rp), 1e-30);
        level = 2 * noise_factor * `P_K * $temperature / power
                * pow(omega / (2 * `M_PI) / (2 * ql * offset), 2);
        V(pn) <+ 10 * log(level);
    end
endmodule
