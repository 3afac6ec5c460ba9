// Behavioural pixel that fires at the rate set by its trim code and input current.

`timescale 1ns / 1ps

package pixel_rate;

  // Spikes fall on a 1 ns grid offset by half a step from the whole nanoseconds on
  // which the bench's clock edges lie. A request then never meets a clock edge, and
  // the bench knows exactly which spikes each count window holds.
  localparam real GRID_NS = 1.0;
  localparam real GRID_OFFSET_NS = 0.5;

  // cycles per ns
  function automatic real spike_rate(real current, real leakage, real charge, real dead_time);
    real drive;
    drive = current - leakage;
    if (drive <= 0.0) return 0.0;
    return 1.0e-9 * drive / (charge + drive * dead_time);
  endfunction

  function automatic real phase_at(real phase, real rate, real since, real time_ns);
    return phase + rate * (time_ns - since);
  endfunction

  function automatic int cycles(real phase);
    return $rtoi($floor(phase));
  endfunction

  function automatic real grid_before(real time_ns);
    return $ceil((time_ns - GRID_OFFSET_NS) / GRID_NS - 1.0) * GRID_NS + GRID_OFFSET_NS;
  endfunction

  function automatic real grid_after(real time_ns);
    return $floor((time_ns - GRID_OFFSET_NS) / GRID_NS + 1.0) * GRID_NS + GRID_OFFSET_NS;
  endfunction

endpackage

module spiking_pixel
  import pixel_rate::*;
(
    input  logic [3:0] trim,
    input  logic       enable,  // reference current switched in
    input  logic       ack,
    output logic       req
);

  real charge_zero;        // C at code 0
  real charge_step[4];     // C added by each trim bit
  real dead_time;          // s
  real leakage;            // A
  real current;            // A while enabled

  real segment_phase;      // cycles at segment_start
  real segment_start;      // ns
  real segment_rate;       // cycles per ns
  real next_spike;         // ns
  int  fired;              // whole cycles so far
  int  pending;            // spikes waiting for the handshake
  int  overruns;           // spikes that found the handshake busy
  event retime;

  function automatic real charge(logic [3:0] code);
    real total;
    total = charge_zero;
    for (int k = 0; k < 4; k++) if (code[k]) total += charge_step[k];
    return total;
  endfunction

  function automatic real rate_at(logic [3:0] code);
    return spike_rate(current, leakage, charge(code), dead_time);
  endfunction

  function automatic real present_rate();
    if (enable !== 1'b1 || $isunknown(trim)) return 0.0;
    return rate_at(trim);
  endfunction

  task automatic configure(input real charge_at_zero, input real step0, input real step1,
                           input real step2, input real step3, input real dead,
                           input real leak, input real input_current, input real start_phase);
    charge_zero = charge_at_zero;
    charge_step[0] = step0;
    charge_step[1] = step1;
    charge_step[2] = step2;
    charge_step[3] = step3;
    dead_time = dead;
    leakage = leak;
    current = input_current;
    segment_phase = start_phase;
    segment_start = $realtime;
    segment_rate = present_rate();
    fired = cycles(start_phase);
    overruns = 0;
    ->retime;
  endtask

  // SEGMENTS
  // Each change of code or enable starts a new segment, at the new rate, from the phase reached.

  always @(trim or enable) begin
    segment_phase = phase_at(segment_phase, segment_rate, segment_start, $realtime);
    segment_start = $realtime;
    segment_rate = present_rate();
    ->retime;
  end

  // SPIKES

  // First grid point after now at which the phase has passed another whole cycle.
  function automatic real spike_time();
    real goal;
    real earliest;
    real grid;
    goal = fired + 1;
    earliest = grid_after($realtime);
    grid = grid_after(segment_start + (goal - segment_phase) / segment_rate - GRID_NS);
    if (grid < earliest) grid = earliest;
    while (cycles(phase_at(segment_phase, segment_rate, segment_start, grid)) < goal)
      grid += GRID_NS;
    while (grid - GRID_NS >= earliest &&
           cycles(phase_at(segment_phase, segment_rate, segment_start, grid - GRID_NS)) >= goal)
      grid -= GRID_NS;
    return grid;
  endfunction

  task automatic fire();
    int reached;
    reached = cycles(phase_at(segment_phase, segment_rate, segment_start, $realtime));
    if (pending > 0) overruns++;
    pending += reached - fired;
    fired = reached;
  endtask

  initial begin
    pending = 0;
    segment_rate = 0.0;
    forever begin
      if (segment_rate > 0.0) begin
        next_spike = spike_time();
        fork
          #(next_spike - $realtime);
          @(retime);
        join_any
        disable fork;
        if ($realtime == next_spike) fire();
      end else begin
        @(retime);
      end
    end
  end

  // HANDSHAKE
  // Four-phase with return to zero. The phase goes on integrating meanwhile.

  initial begin
    req = 1'b0;
    forever begin
      wait (pending > 0);
      req = 1'b1;
      wait (ack === 1'b1);
      #0.5 req = 1'b0;
      wait (ack === 1'b0);
      pending--;
    end
  end

endmodule
