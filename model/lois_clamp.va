// LOIS power-rail ESD clamp: behavioural model of the whole clamp (vdd, vss, en_n).
//
// Continuous time, no events (no cross, timer, transition, idtmod or absdelay), for OpenVAF.
// It has the circuit's own nodes and structure (spice/lois_clamp.spice and the xschem leaves):
//   R        rppd, vdd to a                       Mcap   sg13_lv PMOS, a to b, its C-V
//   INV_A    MPA (vdd to trig) and MNA (trig to vss), gates on a
//   RT, CT   rhigh and an hv MOS capacitor, trig to vss (CT's C-V in trig's capacitance)
//   INV_FB   MPF (vdd to b) and MNF (b to vss), gates on trig
//   SLOPE    CS (MIM, vdd to s) and RS (rhigh, s to vss); MS (b to vss), gate s
//   DRV      MPD (vdd to g) and MND (g to vss), gates on b; MGN (g to vss, gate on vss); RG
//   KEEP     en_n -> RF -> dis (CF, RPD), MNG (dis to vss, gate g), MK1 (g), MK2 (trig), MK3 (s)
//   BigFET   hv NMOS from dx to sx, gate gx, with its gate charge and drain junction;
//            the ESD path's strap resistance vdd-dx and sx-vss, and g's route and gate bus g-gx
// Every parameter is fitted by model/fit.py from block benches at one corner (model/run.py);
// the defaults below are round numbers only, so that the file compiles and runs alone.
//
// Each transistor is the same smooth EKV current: it fades exponentially below threshold with
// slope factor n and grows as the square of the overdrive above it, so that from 0 V the loop
// settles off on a slow ramp and fires on a fast edge, as the transistors do.
//   i = 2 n beta Ut^2 (F(vp) - F(vp - vds)) (1 + lambda |vds|) / (1 + theta vov + theta2 vov^2)
//   F(x) = ln(1 + exp(x / 2Ut))^2,  vp = (vgs - vt + sigma |vds|) / n,
//   vov = 2 n Ut ln(1 + exp((vgs - vt) / 2 n Ut))
// The inverter devices share the hv NMOS and hv PMOS fits from the driver, scaled by their widths;
// INV_A's NMOS carries the factor ka fitted to INV_A's trip against the rail.
// Charges: Mcap and each capacitance of a node are smooth functions whose derivative is the
// measured C-V (a constant plus logistic steps); the BigFET's drain junction and its gate-drain
// capacitance fall with their reverse voltage as c0 / (1 + v/pb)^mj.

`include "constants.vams"
`include "disciplines.vams"

module lois_clamp(vdd, vss, en_n);
    inout vdd, vss, en_n;
    electrical vdd, vss, en_n;
    electrical a, trig, b, s, g, gx, dis, dx, sx;

    // ---- resistors (ohm): R (rppd), RT, RS and RG (rhigh) measured on their cells; RF and RPD
    // from RG's rhigh sheet by their lengths (6.2 and 63 um against RG's 94 um, all 0.5 um wide)
    parameter real r_det = 412e3 from (0:inf);
    parameter real r_t   = 1.02e6 from (0:inf);
    parameter real r_s   = 26e3 from (0:inf);
    parameter real r_g   = 309e3 from (0:inf);
    parameter real r_f   = 20.6e3 from (0:inf);
    parameter real r_pd  = 206e3 from (0:inf);
    parameter real rs_d  = 0.0524 from [0:inf);   // drain strap and vias (layout/lois_bigfet.tcl)
    parameter real rs_s  = 0.0522 from [0:inf);   // source strap and vias
    parameter real rs_g  = 1.671 from [0:inf);    // g's route and the gate bus (layout/lois_bigfet.tcl)

    // ---- hv NMOS and hv PMOS at l = 0.45 um, per um of width (the driver's devices)
    parameter real n_vt = 0.6, n_n = 1.4, n_beta = 1.0e-5, n_theta = 0.2, n_lambda = 0.05, n_sigma = 0.0;
    parameter real n_theta2 = 0.0;
    parameter real p_vt = 0.6, p_n = 1.4, p_beta = 3.0e-6, p_theta = 0.2, p_lambda = 0.05, p_sigma = 0.0;
    parameter real p_theta2 = 0.0;
    // widths (um) from the leaves; MPF is 4 um at 0.9 um, taken as 2 um of the 0.45 um fit
    // (the current at a given overdrive goes as W / L)
    parameter real w_pa = 10, w_na = 3, w_pf = 2, w_nf = 10, w_pd = 800, w_nd = 50;
    parameter real w_ms = 200, w_gn = 200;
    parameter real w_ng = 2, w_k1 = 100, w_k2 = 2, w_k3 = 4;
    parameter real ka = 1.0 from (0:inf);         // INV_A's NMOS strength, fitted to its trip

    // ---- BigFET (the whole array): current, gate charge, drain junction
    parameter real f_vt = 0.6, f_n = 1.4, f_beta = 0.05, f_theta = 0.2, f_lambda = 0.05, f_sigma = 0.0;
    parameter real f_theta2 = 0.0;
    parameter real f_cg0 = 4e-12, f_cg1 = 10e-12, f_vg1 = 0.6, f_sg1 = 0.15;  // gate to source, C(vgs)
    parameter real f_cgd0 = 1.6e-12, f_pbd = 1.0, f_mjd = 0.2; // gate to drain, C(v(d) - v(g))
    parameter real f_cj0 = 5e-12, f_pb = 0.8, f_mj = 0.4; // drain junction to vss

    // ---- Mcap (a to b): C(v) = c0 + ci step up at vi (inversion) + cc step up below vc (accumulation)
    parameter real m_c0 = 3e-12, m_ci = 10e-12, m_vi = 0.5, m_si = 0.1;
    parameter real m_cc = 8e-12, m_vc = -0.5, m_sc = 0.1;

    // ---- node capacitances (F) of the core leaves and their wire loads
    // trig: C(v) = c_trig + c_trig1 step up at c_vt1 (CT inverting), and its coupling to the rail
    parameter real c_trig = 30e-15, c_trig1 = 0.4e-12, c_vt1 = 0.6, c_st1 = 0.1, c_trig_vdd = 20e-15;
    // s: CS from the rail, and s's own capacitance to vss (MS's gate, RS, MK3's drain)
    parameter real c_s_vdd = 0.94e-12, c_s = 0.4e-12;
    // b to vss: C(v) = c_b0 + c_b1 step up at c_vb1 + c_b2 step down past c_vb2 (the junctions on
    // b, MS's drain the largest, fall with their reverse voltage; with no MOS capacitor on b the
    // fit sets c_b1 to 0)
    parameter real c_b0 = 1e-12, c_b1 = 0.0, c_vb1 = 0.6, c_sb1 = 0.1;
    parameter real c_b2 = 0.05e-12, c_vb2 = 1.0, c_sb2 = 0.5;
    // b's coupling to the rail against V(vdd, b): the driver PMOS's gate over its channel once it
    // inverts, overlap and INV_FB's PMOS drain junction before
    parameter real c_bv0 = 0.1e-12, c_bv1 = 1.7e-12, c_vbv1 = 0.6, c_sbv1 = 0.1;
    parameter real c_g = 1e-12, c_g_vdd = 0.5e-12, c_bg = 0.2e-12;
    parameter real c_dis = 0.4e-12;

    real ut;
    real i_pa, i_na, i_pf, i_nf, i_ms, i_pd, i_nd, i_gn, i_ng, i_k1, i_k2, i_k3, i_bf;

    // ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else if (x < -40.0)
                softplus = exp(x);
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // EKV drain current of an n-type device, source and body at 0, drain at vds (any sign)
    analog function real ekv;
        input vgs, vds, vt, n, beta, theta, lambda, sigma, theta2, ut;
        real vgs, vds, vt, n, beta, theta, lambda, sigma, theta2, ut;
        real vp, ff, fr, vov, vabs;
        begin
            vabs = sqrt(vds * vds + 1e-4);
            vp = (vgs - vt + sigma * vabs) / n;
            ff = softplus(vp / (2.0 * ut));
            fr = softplus((vp - vds) / (2.0 * ut));
            vov = 2.0 * n * ut * softplus((vgs - vt) / (2.0 * n * ut));
            ekv = 2.0 * n * beta * ut * ut * (ff * ff - fr * fr) * (1.0 + lambda * vabs)
                  / (1.0 + theta * vov + theta2 * vov * vov);
        end
    endfunction

    // charge of C(v) = c0 + c1 / (1 + exp(-(v - v1) / s1))
    analog function real qstep;
        input v, c0, c1, v1, s1;
        real v, c0, c1, v1, s1;
        begin
            qstep = c0 * v + c1 * s1 * softplus((v - v1) / s1);
        end
    endfunction

    // charge of a junction c0 / (1 + v / pb)^mj, continued linearly below -pb / 2
    analog function real qjunc;
        input v, c0, pb, mj;
        real v, c0, pb, mj;
        real vl;
        begin
            vl = -0.5 * pb;
            if (v > vl)
                qjunc = c0 * pb / (1.0 - mj) * (pow(1.0 + v / pb, 1.0 - mj) - 1.0);
            else
                qjunc = c0 * pb / (1.0 - mj) * (pow(0.5, 1.0 - mj) - 1.0)
                        + c0 * pow(0.5, -mj) * (v - vl);
        end
    endfunction

    analog begin
        ut = $vt;

        // detector: R and Mcap
        I(vdd, a) <+ V(vdd, a) / r_det;
        I(a, b)   <+ ddt(qstep(V(a, b), m_c0, m_ci, m_vi, m_si)
                         - m_cc * m_sc * softplus((m_vc - V(a, b)) / m_sc));

        // INV_A: a -> trig, with RT on trig
        i_pa = w_pa * ekv(V(vdd, a), V(vdd, trig), p_vt, p_n, p_beta, p_theta, p_lambda, p_sigma, p_theta2, ut);
        i_na = ka * w_na * ekv(V(a, vss), V(trig, vss), n_vt, n_n, n_beta, n_theta, n_lambda, n_sigma, n_theta2, ut);
        I(vdd, trig) <+ i_pa;
        I(trig, vss) <+ i_na + V(trig, vss) / r_t;
        I(trig, vss) <+ ddt(qstep(V(trig, vss), c_trig, c_trig1, c_vt1, c_st1));
        I(vdd, trig) <+ ddt(c_trig_vdd * V(vdd, trig));

        // INV_FB: trig -> b
        i_pf = w_pf * ekv(V(vdd, trig), V(vdd, b), p_vt, p_n, p_beta, p_theta, p_lambda, p_sigma, p_theta2, ut);
        i_nf = w_nf * ekv(V(trig, vss), V(b, vss), n_vt, n_n, n_beta, n_theta, n_lambda, n_sigma, n_theta2, ut);
        I(vdd, b) <+ i_pf;
        I(b, vss) <+ i_nf;
        I(b, vss) <+ ddt(qstep(V(b, vss), c_b0, c_b1, c_vb1, c_sb1)
                         - c_b2 * c_sb2 * softplus((c_vb2 - V(b, vss)) / c_sb2));
        I(vdd, b) <+ ddt(qstep(V(vdd, b), c_bv0, c_bv1, c_vbv1, c_sbv1));

        // slope detector: CS and RS set s by the rail's slope; MS pulls b to vss while s is up
        I(vdd, s) <+ ddt(c_s_vdd * V(vdd, s));
        I(s, vss) <+ V(s, vss) / r_s + ddt(c_s * V(s, vss));
        i_ms = w_ms * ekv(V(s, vss), V(b, vss), n_vt, n_n, n_beta, n_theta, n_lambda, n_sigma, n_theta2, ut);
        I(b, vss) <+ i_ms;

        // driver: b -> g, with RG on g
        i_pd = w_pd * ekv(V(vdd, b), V(vdd, g), p_vt, p_n, p_beta, p_theta, p_lambda, p_sigma, p_theta2, ut);
        i_nd = w_nd * ekv(V(b, vss), V(g, vss), n_vt, n_n, n_beta, n_theta, n_lambda, n_sigma, n_theta2, ut);
        I(vdd, g) <+ i_pd;
        // MGN: gate on vss, off in standby; conducts in reverse when g is driven below vss
        i_gn = w_gn * ekv(0.0, V(g, vss), n_vt, n_n, n_beta, n_theta, n_lambda, n_sigma, n_theta2, ut);
        I(g, vss) <+ i_nd + i_gn + V(g, vss) / r_g;
        I(g, vss) <+ ddt(c_g * V(g, vss));
        I(vdd, g) <+ ddt(c_g_vdd * V(vdd, g));
        I(b, g)   <+ ddt(c_bg * V(b, g));

        // keeper: en_n through RF onto dis (CF, RPD); MNG holds dis low while g is high
        I(en_n, dis) <+ V(en_n, dis) / r_f;
        I(dis, vss)  <+ V(dis, vss) / r_pd + ddt(c_dis * V(dis, vss));
        i_ng = w_ng * ekv(V(g, vss), V(dis, vss), n_vt, n_n, n_beta, n_theta, n_lambda, n_sigma, n_theta2, ut);
        i_k1 = w_k1 * ekv(V(dis, vss), V(g, vss), n_vt, n_n, n_beta, n_theta, n_lambda, n_sigma, n_theta2, ut);
        i_k2 = w_k2 * ekv(V(dis, vss), V(trig, vss), n_vt, n_n, n_beta, n_theta, n_lambda, n_sigma, n_theta2, ut);
        i_k3 = w_k3 * ekv(V(dis, vss), V(s, vss), n_vt, n_n, n_beta, n_theta, n_lambda, n_sigma, n_theta2, ut);
        I(dis, vss)  <+ i_ng;
        I(g, vss)    <+ i_k1;
        I(trig, vss) <+ i_k2;
        I(s, vss)    <+ i_k3;

        // BigFET with the ESD path's straps and g's route to its gates
        I(vdd, dx) <+ V(vdd, dx) / rs_d;
        I(sx, vss) <+ V(sx, vss) / rs_s;
        I(g, gx)   <+ V(g, gx) / rs_g;
        i_bf = ekv(V(gx, sx), V(dx, sx), f_vt, f_n, f_beta, f_theta, f_lambda, f_sigma, f_theta2, ut);
        I(dx, sx) <+ i_bf;
        I(gx, sx) <+ ddt(qstep(V(gx, sx), f_cg0, f_cg1, f_vg1, f_sg1));
        I(dx, gx) <+ ddt(qjunc(V(dx, gx), f_cgd0, f_pbd, f_mjd));
        I(dx, sx) <+ ddt(qjunc(V(dx, sx), f_cj0, f_pb, f_mj));
    end
endmodule
