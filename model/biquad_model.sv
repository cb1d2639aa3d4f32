// Real-number model of the woodwind-biquad core, stepped at a fixed time step dt on every rising clock edge.
// Each block is its own equation: the op-amp integrates through its gain-bandwidth B with a lossy DC gain A0,
// a slew limit and a zero-pole pair for the second stage, each OTA is its measured large-signal curve behind
// one output pole, and each summing node, vcm_ref too, is a conductance and a capacitance. All parameters are
// loaded at run time from a block-simulation file by the testbench. Node voltages are taken from vcm, op-amp
// outputs from the DC level of vcm_ref.

`timescale 1ns / 1ps

// op-amp with its Miller capacitor: B/(s + B/A0) from the first stage, then (1 + s tau_z)/(1 + s tau_p),
// its output held between the rails
module opamp_model (
    input  logic clk,
    input  logic reset,
    input  real  vin,
    output real  vo
);
  real dt, b, a0, slew, tau_z, tau_p, low, high;
  real x, y, dx, pole;

  task automatic set(input string field, input int index, input real value);
    if (field == "dt") dt = value;
    else if (field == "low") low = value;
    else if (field == "high") high = value;
    else if (field == "b") b = value;
    else if (field == "a0") a0 = value;
    else if (field == "slew") slew = value;
    else if (field == "tau_z") tau_z = value;
    else if (field == "tau_p") tau_p = value;
    else $fatal(1, "model error: unknown op-amp parameter %s", field);
    pole = 1.0 - $exp(-dt / tau_p);
  endtask

  function automatic real clamp(input real v);
    return v < low ? low : (v > high ? high : v);
  endfunction

  always @(posedge clk) begin
    if (reset) begin
      x <= 0.0;
      y <= 0.0;
    end else begin
      dx = slew * $tanh(b * vin / slew) - b / a0 * x;
      x <= clamp(x + dt * dx);
      y <= clamp(y + (x + tau_z * dx - y) * pole);
    end
  end

  assign vo = y;
endmodule

// one OTA output: g times the normalised curve of the differential input, behind the output pole tau
module ota_model (
    input  logic clk,
    input  logic reset,
    input  real  vd,
    output real  iout
);
  localparam int Size = 1024;
  real dt, g, tau, vmin, step;
  real curve[Size];
  int  points;
  real i, pole;

  task automatic set(input string field, input int index, input real value);
    if (field == "dt") dt = value;
    else if (field == "g") g = value;
    else if (field == "tau") tau = value;
    else if (field == "vmin") vmin = value;
    else if (field == "step") step = value;
    else if (field == "points") points = $rtoi(value);
    else if (field == "curve")
      if (index < 0 || index >= Size) $fatal(1, "model error: curve index %0d out of range", index);
      else curve[index] = value;
    else $fatal(1, "model error: unknown OTA parameter %s", field);
    pole = 1.0 - $exp(-dt / tau);
  endtask

  // Catmull-Rom between table points, so the curve and its slope are continuous; flat beyond the table.
  // It is written out in the clocked block, because a function call per step costs Icarus more than the rest.
  real position, t, p0, p1, p2, p3, shape;
  int k;

  always @(posedge clk) begin
    position = (vd - vmin) / step;
    if (position < 1.0) position = 1.0;
    if (position > points - 2.000001) position = points - 2.000001;
    k = $rtoi(position);
    t = position - k;
    p0 = curve[k - 1];
    p1 = curve[k];
    p2 = curve[k + 1];
    p3 = curve[k + 2];
    shape = p1 + 0.5 * t * (p2 - p0 + t * (2.0 * p0 - 5.0 * p1 + 4.0 * p2 - p3 + t * (3.0 * (p1 - p2) + p3 - p0)));
    if (reset) i <= 0.0;
    else i <= i + (g * shape - i) * pole;
  end

  assign iout = i;
endmodule

// summing node: C dv/dt = i_in - g v, held between the rails, where the devices on it leave saturation
module node_model (
    input  logic clk,
    input  logic reset,
    input  real  i_in,
    output real  v
);
  real dt, g, c;
  real low = -1.0e9, high = 1.0e9;
  real state, next;

  task automatic set(input string field, input int index, input real value);
    if (field == "dt") dt = value;
    else if (field == "g") g = value;
    else if (field == "c") c = value;
    else if (field == "low") low = value;
    else if (field == "high") high = value;
    else $fatal(1, "model error: unknown node parameter %s", field);
  endtask

  always @(posedge clk) begin
    next = state + dt * (i_in - g * state) / c;
    if (reset) state <= 0.0;
    else state <= next < low ? low : (next > high ? high : next);
  end

  assign v = state;
endmodule

// coupling of an OTA's differential input into its inverting input's net: i = g vd + c dvd/dt
module coupling_model (
    input  logic clk,
    input  logic reset,
    input  real  vd,
    output real  i
);
  real dt, g, c;
  real last, current;

  task automatic set(input string field, input int index, input real value);
    if (field == "dt") dt = value;
    else if (field == "g") g = value;
    else if (field == "c") c = value;
    else $fatal(1, "model error: unknown coupling parameter %s", field);
  endtask

  always @(posedge clk) begin
    if (reset) begin
      last <= 0.0;
      current <= 0.0;
    end else begin
      last <= vd;
      current <= g * vd + c * (vd - last) / dt;
    end
  end

  assign i = current;
endmodule

// int1: hp to bp, non-inverting; int2: bp back to hp and out to lp, inverting through op-amp 2's inverting input
module biquad_model (
    input  logic clk,
    input  logic reset,
    input  real  iin,
    output real  lp,
    output real  bp
);
  real v_hp, v_bp, v_ref, vo1, vo2;
  real i_gmr, i_gma, i_gmb, i_int1a, i_int2a, i_x1, i_x2;

  node_model hp (.clk, .reset, .i_in(iin + i_gmr + i_gmb + i_int2a), .v(v_hp));
  node_model bpn (.clk, .reset, .i_in(i_int1a + i_gma), .v(v_bp));

  // vcm_ref is filtered, not held: both integrator OTAs push their input's signal into it through the pair
  node_model reference (.clk, .reset, .i_in(i_x1 + i_x2), .v(v_ref));
  coupling_model x1 (.clk, .reset, .vd(vo1 - v_ref), .i(i_x1));
  coupling_model x2 (.clk, .reset, .vd(vo2 - v_ref), .i(i_x2));

  ota_model gmr (.clk, .reset, .vd(-v_hp), .iout(i_gmr));
  ota_model gma (.clk, .reset, .vd(-v_bp), .iout(i_gma));
  ota_model gmb (.clk, .reset, .vd(-v_bp), .iout(i_gmb));

  opamp_model op1 (.clk, .reset, .vin(v_hp), .vo(vo1));
  ota_model int1a (.clk, .reset, .vd(vo1 - v_ref), .iout(i_int1a));
  ota_model int1b (.clk, .reset, .vd(vo1 - v_ref), .iout(bp));

  opamp_model op2 (.clk, .reset, .vin(-v_bp), .vo(vo2));
  ota_model int2a (.clk, .reset, .vd(vo2 - v_ref), .iout(i_int2a));
  ota_model int2b (.clk, .reset, .vd(vo2 - v_ref), .iout(lp));
endmodule

// int1 alone, driven by a voltage on hp, into the bp node with gma, against a held vcm_ref
module integrator_model (
    input  logic clk,
    input  logic reset,
    input  real  v_hp,
    output real  v_bp
);
  real vo1, i_gma, i_int1a;

  opamp_model op1 (.clk, .reset, .vin(v_hp), .vo(vo1));
  ota_model int1a (.clk, .reset, .vd(vo1), .iout(i_int1a));
  ota_model gma (.clk, .reset, .vd(-v_bp), .iout(i_gma));
  node_model bpn (.clk, .reset, .i_in(i_int1a + i_gma), .v(v_bp));
endmodule
