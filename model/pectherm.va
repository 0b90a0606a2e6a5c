// ============================================================================
// pectherm.va   Behavioural model of the pectherm sensor macro
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module pectherm_model(VDD, VSS, EN, GAIN7, GAIN6, GAIN5, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0,
                      OFFS7, OFFS6, OFFS5, OFFS4, OFFS3, OFFS2, OFFS1, OFFS0, OUT);
    inout VDD, VSS, EN, GAIN7, GAIN6, GAIN5, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0;
    inout OFFS7, OFFS6, OFFS5, OFFS4, OFFS3, OFFS2, OFFS1, OFFS0, OUT;
    electrical VDD, VSS, EN, GAIN7, GAIN6, GAIN5, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0;
    electrical OFFS7, OFFS6, OFFS5, OFFS4, OFFS3, OFFS2, OFFS1, OFFS0, OUT;
    electrical s;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // core, converter and rppd
    parameter real dvbe0     = 54.86e-3;
    parameter real dvbe1     = 182.8e-6;
    parameter real dvbe2     = 0.0;
    parameter real vbe0      = 0.658;
    parameter real vbe1      = -1.04e-3;
    parameter real vbe2      = 0.0;
    parameter real vbe3      = 0.0;
    parameter real rtc1      = 170e-6;
    parameter real rtc2      = 0.0;
    parameter real rp        = 13.72e3 from (0:inf);
    parameter real rv        = 81.32e3 from (0:inf);

    // lines and comparator
    parameter real beta_cold = 3.81;
    parameter real a_cold    = 0.067;
    parameter real off_cold  = -9.6e-6;
    parameter real beta_hot  = 3.78;
    parameter real a_hot     = 0.092;
    parameter real off_hot   = -9.3e-6;
    parameter real theta     = 1.853 from (0:inf);
    parameter real hyst      = 0.01 from (0:inf);

    // output and trim
    parameter real gain0     = 2.0;
    parameter real gain_step = 1.0/1024;
    parameter real unit0     = 10e-9;
    parameter real unit1     = 0.0;
    parameter real rload     = 50e3 from (0:inf);

    // Loop gain and time constant of the comparator cell
    // s = tanh(loop*(drive + s)), and the width of the logic steps. None of
    // them comes from a fit.
    localparam real loop     = 10.0;
    localparam real tau      = 100e-9;
    localparam real vlogic   = 50e-3;

    // ------------------------------------------------------------------------
    // Functions
    // ------------------------------------------------------------------------

    analog function real high;
        input volts, half, width;
        real volts, half, width;
        high = 0.5*(1.0 + tanh((volts - half)/width));
    endfunction

    // Newton limit on s in DC. Newton keeps the state it came from while that
    // state exists and jumps straight to the other one when it has vanished,
    // so that a sweep keeps its state up to the fold and never settles on the
    // unstable middle solution. Without a state yet, the side of theta
    // decides. Transient steps leave s to its own dynamics. The limit keys on
    // $abstime because ngspice does not flag its transient operating point
    // as static.
    analog function real state_guard;
        input proposed, previous, drive, fold_state, fold_drive, static_point;
        real proposed, previous, drive, fold_state, fold_drive, static_point;
        begin
            if (static_point < 0.5)
                state_guard = proposed;
            else if (previous >= fold_state && drive >= -fold_drive)
                state_guard = proposed >= fold_state ? proposed : 1.0;
            else if (previous <= -fold_state && drive <= fold_drive)
                state_guard = proposed <= -fold_state ? proposed : -1.0;
            else if (drive < -fold_drive)
                state_guard = proposed <= -fold_state ? proposed : -1.0;
            else if (drive > fold_drive)
                state_guard = proposed >= fold_state ? proposed : 1.0;
            else if (abs(proposed) >= fold_state)
                state_guard = proposed;
            else
                state_guard = drive >= 0.0 ? 1.0 : -1.0;
        end
    endfunction

    // ------------------------------------------------------------------------
    // Behaviour
    // ------------------------------------------------------------------------

    real t, dvbe, vbe, r, i_p, i_v, x;
    real i_cold, i_hot, fold_state, fold_drive, drive, state, w, i_sel;
    real half, gain, offs_mag, offs, g, u, en, i_out;

    analog begin
        // references
        t    = $temperature - `P_CELSIUS0 - 27.0;
        dvbe = dvbe0 + dvbe1*t + dvbe2*t*t;
        vbe  = vbe0 + vbe1*t + vbe2*t*t + vbe3*t*t*t;
        r    = 1.0 + rtc1*t + rtc2*t*t;
        i_p  = dvbe/(rp*r);
        i_v  = vbe/(rv*r);
        x    = i_v/i_p;

        // lines
        i_cold = beta_cold*i_p - a_cold*i_v + off_cold;
        i_hot  = beta_hot*i_p - a_hot*i_v + off_hot;

        // comparator, folds at x = theta -+ hyst/2
        fold_state = sqrt(1.0 - 1.0/loop);
        fold_drive = fold_state - atanh(fold_state)/loop;
        drive      = (x - theta)*2.0*fold_drive/hyst;
        state      = $limit(V(s), state_guard, drive, fold_state, fold_drive,
                            $abstime > 0.0 ? 0.0 : 1.0);
        I(s) <+ state - tanh(loop*(drive + state));
        I(s) <+ ddt(tau*V(s));

        w     = 0.5*(1.0 + V(s));
        i_sel = w*i_cold + (1.0 - w)*i_hot;

        // trim codes
        half = 0.5*V(VDD, VSS);
        gain = 128*high(V(GAIN7, VSS), half, vlogic) + 64*high(V(GAIN6, VSS), half, vlogic)
             + 32*high(V(GAIN5, VSS), half, vlogic) + 16*high(V(GAIN4, VSS), half, vlogic)
             +  8*high(V(GAIN3, VSS), half, vlogic) +  4*high(V(GAIN2, VSS), half, vlogic)
             +  2*high(V(GAIN1, VSS), half, vlogic) +    high(V(GAIN0, VSS), half, vlogic);
        offs_mag = 64*high(V(OFFS6, VSS), half, vlogic) + 32*high(V(OFFS5, VSS), half, vlogic)
                 + 16*high(V(OFFS4, VSS), half, vlogic) +  8*high(V(OFFS3, VSS), half, vlogic)
                 +  4*high(V(OFFS2, VSS), half, vlogic) +  2*high(V(OFFS1, VSS), half, vlogic)
                 +    high(V(OFFS0, VSS), half, vlogic);
        offs = (1.0 - 2.0*high(V(OFFS7, VSS), half, vlogic))*offs_mag;

        // output current into the load
        g     = gain0*(1.0 + gain_step*(gain - 128));
        u     = unit0*(1.0 + unit1*t);
        en    = high(V(EN, VSS), half, vlogic);
        i_out = en*g*(i_sel + offs*u);
        I(VDD, OUT) <+ i_out;
        I(OUT, VSS) <+ V(OUT, VSS)/(rload*r);
    end
endmodule
