`timescale 1ns / 1ps

// Timed real-number model of the reckon-servo channel. Two inverting stages, each a gain and
// one pole per code with a slew limit and output limiting, and the servo integrator that
// injects into stage 1's virtual grounds through Rinj:
//   v1' = (-(a1 vin + kinj vsrv) - v1) / tau1,  v2' = (-a2 v1 - v2) / tau2,  vsrv' = -v2 / (R C)
// so the loop gain is a2 kinj / (s R C) with kinj = Rf1 / Rinj. The state advances on a fixed
// step (dt_ns) by explicit integration; each pole uses its exact step response, which stays
// stable for any pole. Parameters come from the file named by +model_params=FILE (one
// "name value" a line, times in s, frequencies in Hz, voltages in V); without it the model
// keeps the nominal values of the design equations.
module rs_model (
    input  logic       pd,
    input  logic       acq,
    input  logic [3:0] g1,
    input  logic       g2,
    input  real        vin,
    output real        vout
);

    localparam real PI = 3.14159265358979;

    // parameters, nominal
    real dt_ns      = 1.0;
    real a1 [4]     = '{1.0, 1.995, 3.981, 7.943};
    real fp1 [4]    = '{12.0e6, 9.0e6, 6.0e6, 4.0e6};
    real a2 [2]     = '{1.0, 3.981};
    real fp2 [2]    = '{12.0e6, 5.0e6};
    real kinj       = 0.5;
    real tau_acq [2] = '{15.92e3 * 10.0e-12, 63.37e3 * 10.0e-12};
    real tau_rx [2]  = '{530.5e3 * 10.0e-12, 2.112e6 * 10.0e-12};
    real swing1     = 1.2;
    real swing2     = 1.2;
    real swing_srv  = 1.2;
    real slew1      = 10.0e6;
    real slew2      = 10.0e6;
    real t_start    = 300.0e-9;
    real step_rx    = 0.0;
    real vout_pd    = 0.0;
    real polarity   = 1.0;

    // state
    real v1 = 0.0, v2 = 0.0, vsrv = 0.0;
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
        else if (name == "swing1") swing1 = value;
        else if (name == "swing2") swing2 = value;
        else if (name == "swing_srv") swing_srv = value;
        else if (name == "slew1") slew1 = value;
        else if (name == "slew2") slew2 = value;
        else if (name == "t_start") t_start = value;
        else if (name == "step_rx") step_rx = value;
        else if (name == "vout_pd") vout_pd = value;
        else if (name == "polarity") polarity = value;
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

    // one pole with a slew limit and output limiting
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
        real dt, tau, target1, target2;
        int  code1, code2;
        #(dt_ns);
        dt = dt_ns * 1.0e-9;
        code1 = stage1_code(g1);
        code2 = (g2 === 1'b1) ? 1 : 0;

        if (pd !== 1'b0) begin
            // power-down: outputs at their pd level, C reset
            v1 = 0.0;
            v2 = 0.0;
            vsrv = 0.0;
            t_up = 0.0;
            acq_last = 1'b1;
            vout = vout_pd;
        end else if (t_up < t_start) begin
            // start-up delay after the fall of pd
            t_up = t_up + dt;
            vout = vout_pd;
        end else begin
            // switch step as the servo leaves acquisition
            if (acq_last === 1'b1 && acq === 1'b0) vsrv = vsrv + step_rx;
            acq_last = acq;

            target1 = -(a1[code1] * vin + kinj * vsrv);
            v1 = follow(v1, target1, fp1[code1], slew1, swing1, dt);
            target2 = -a2[code2] * v1;
            v2 = follow(v2, target2, fp2[code2], slew2, swing2, dt);

            tau = (acq === 1'b0) ? tau_rx[code2] : tau_acq[code2];
            vsrv = vsrv - v2 * dt / tau;
            if (vsrv > swing_srv) vsrv = swing_srv;
            if (vsrv < -swing_srv) vsrv = -swing_srv;
            vout = polarity * v2;
        end
    end

endmodule
