`timescale 1ns / 1ps

// Timed real-number model of the reckon-servo channel, two inverting stages and the servo
// integrator that feeds stage 1's summing nodes through Rinj. Each block is a gain with one
// pole, and the stages also slew and limit. The state advances on a fixed step of dt_ns by
// explicit integration, with each pole taken by its exact step response. Parameters come
// from the file named by +model_params=FILE, one "name value" a line in volts, seconds and
// hertz, and without it the model keeps the nominal values of the design equations.
module rs_model (
    input  logic       pd,
    input  logic       acq,
    input  logic [3:0] g1,
    input  logic       g2,
    input  real        vin,    // differential input at the pins, V, offset included
    output real        vout    // differential output, V
);

    localparam real PI = 3.14159265358979;
    localparam real NO_SLEW = 1.0e30;

    // parameters at their nominal values
    real dt_ns        = 1.0;
    real a1 [4]       = '{1.0, 1.995, 3.981, 7.943};      // Rf1 / Rin1, per g1
    real fp1 [4]      = '{12.0e6, 10.0e6, 7.5e6, 5.0e6};
    real a2 [2]       = '{1.0, 3.981};                    // Rf2 / Rin2, per g2
    real fp2 [2]      = '{15.0e6, 6.5e6};
    real kinj         = 0.5;                              // Rf1 / Rinj
    real tau_acq [2]  = '{15.92e3 * 10.0e-12, 63.37e3 * 10.0e-12};   // R C, per g2
    real tau_rx [2]   = '{530.5e3 * 10.0e-12, 2.112e6 * 10.0e-12};
    real fp_acq [2]   = '{5.0e6, 5.0e6};                  // integrator's excess lag
    real fp_rx [2]    = '{5.0e6, 5.0e6};
    real a0_int       = 1350.0;                           // OTA3's loaded DC gain
    real swing1       = 1.6;
    real swing2       = 1.6;
    real swing_srv    = 0.8;
    real slew1        = 50.0e6;
    real slew2        = 30.0e6;
    real t_start      = 0.5e-6;                           // start-up, and the fractions
    real start_v1     = 1.0;                              // of their settled values that
    real start_vout   = 0.5;                              // the states reach by its end
    real start_vsrv   = 0.0;
    real step_rx      = 0.0;
    real vout_pd      = 0.0;

    // state
    real v1 = 0.0, v2 = 0.0, integral = 0.0, vsrv = 0.0;
    real t_up = 0.0;
    logic acq_last = 1'b1;

    initial vout = 0.0;

    // parameter file
    function automatic void set_param(input string name, input real value);
        if (name == "dt_ns") dt_ns = value;
        else if (name == "a1_0") a1[0] = value;
        else if (name == "a1_1") a1[1] = value;
        else if (name == "a1_2") a1[2] = value;
        else if (name == "a1_3") a1[3] = value;
        else if (name == "fp1_0") fp1[0] = value;
        else if (name == "fp1_1") fp1[1] = value;
        else if (name == "fp1_2") fp1[2] = value;
        else if (name == "fp1_3") fp1[3] = value;
        else if (name == "a2_0") a2[0] = value;
        else if (name == "a2_1") a2[1] = value;
        else if (name == "fp2_0") fp2[0] = value;
        else if (name == "fp2_1") fp2[1] = value;
        else if (name == "kinj") kinj = value;
        else if (name == "tau_acq_0") tau_acq[0] = value;
        else if (name == "tau_acq_1") tau_acq[1] = value;
        else if (name == "tau_rx_0") tau_rx[0] = value;
        else if (name == "tau_rx_1") tau_rx[1] = value;
        else if (name == "fp_acq_0") fp_acq[0] = value;
        else if (name == "fp_acq_1") fp_acq[1] = value;
        else if (name == "fp_rx_0") fp_rx[0] = value;
        else if (name == "fp_rx_1") fp_rx[1] = value;
        else if (name == "a0_int") a0_int = value;
        else if (name == "swing1") swing1 = value;
        else if (name == "swing2") swing2 = value;
        else if (name == "swing_srv") swing_srv = value;
        else if (name == "slew1") slew1 = value;
        else if (name == "slew2") slew2 = value;
        else if (name == "t_start") t_start = value;
        else if (name == "start_v1") start_v1 = value;
        else if (name == "start_vout") start_vout = value;
        else if (name == "start_vsrv") start_vsrv = value;
        else if (name == "step_rx") step_rx = value;
        else if (name == "vout_pd") vout_pd = value;
        else $fatal(1, "rs_model: unknown parameter %s", name);
    endfunction

    initial begin
        string file_name, name;
        int    fd, count;
        real   value;
        if ($value$plusargs("model_params=%s", file_name)) begin
            fd = $fopen(file_name, "r");
            if (fd == 0) $fatal(1, "rs_model: cannot open %s", file_name);
            while (!$feof(fd)) begin
                count = $fscanf(fd, "%s %f\n", name, value);
                if (count == 2) set_param(name, value);
                else if (count > 0) $fatal(1, "rs_model: bad line in %s", file_name);
            end
            $fclose(fd);
        end
    end

    // one pole, then a slew limit and output limiting
    function automatic real follow(input real v, input real target, input real f_pole,
                                   input real slew, input real limit, input real dt);
        real step;
        step = (target - v) * (1.0 - $exp(-2.0 * PI * f_pole * dt));
        if (step > slew * dt) step = slew * dt;
        if (step < -slew * dt) step = -slew * dt;
        v = v + step;
        if (v > limit) v = limit;
        if (v < -limit) v = -limit;
        return v;
    endfunction

    function automatic int stage1_code(input logic [3:0] lines);
        case (lines)
            4'b0010: return 1;
            4'b0100: return 2;
            4'b1000: return 3;
            default: return 0;
        endcase
    endfunction

    // time step
    always begin
        real dt, tau, f_int;
        int  code1, code2;
        #(dt_ns);
        dt = dt_ns * 1.0e-9;
        code1 = stage1_code(g1);
        code2 = (g2 === 1'b1) ? 1 : 0;

        if (pd !== 1'b0) begin
            // power-down, C reset
            v1 = 0.0;
            v2 = 0.0;
            integral = 0.0;
            vsrv = 0.0;
            t_up = 0.0;
            acq_last = 1'b1;
            vout = vout_pd;
        end else if (t_up < t_start) begin
            // start-up after pd falls, common mode recovering
            t_up = t_up + dt;
            vout = vout_pd;
            if (t_up >= t_start) begin
                v1 = -start_v1 * a1[code1] * vin;
                v2 = start_vout * a2[code2] * a1[code1] * vin;
                integral = -start_vsrv * a1[code1] * vin / kinj;
                vsrv = integral;
                vout = v2;
            end
        end else begin
            // charge of the tap switches as acquisition ends
            if (acq_last === 1'b1 && acq === 1'b0) integral = integral + step_rx;
            acq_last = acq;

            // stage 1: v1 = -(a1 vin + kinj vsrv), stage 2: v2 = -a2 v1
            v1 = follow(v1, -(a1[code1] * vin + kinj * vsrv), fp1[code1], slew1, swing1, dt);
            v2 = follow(v2, -a2[code2] * v1, fp2[code2], slew2, swing2, dt);

            // integrator: R C d(vsrv)/dt = -(v2 + vsrv / a0_int)
            tau   = (acq === 1'b0) ? tau_rx[code2] : tau_acq[code2];
            f_int = (acq === 1'b0) ? fp_rx[code2] : fp_acq[code2];
            integral = integral - (v2 + integral / a0_int) * dt / tau;
            if (integral > swing_srv) integral = swing_srv;
            if (integral < -swing_srv) integral = -swing_srv;
            vsrv = follow(vsrv, integral, f_int, NO_SLEW, swing_srv, dt);
            vout = v2;
        end
    end

endmodule
