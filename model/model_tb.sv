// ==============================================================================
// model_tb.sv        model driven from an event file, read out on request
// ==============================================================================

`timescale 1ns / 1ps

module model_tb;

  localparam real STEP = 0.01;
  localparam real PI = 3.141592653589793;

  real        inp, inn, outp, outn;
  logic [3:0] slot, rst_ph;

  mooringhold_model dut (
    .inp(inp), .inn(inn), .slot(slot), .rst_ph(rst_ph), .outp(outp), .outn(outn)
  );

  // Each line of the event file is "time_ns kind number": kind 0 sets the
  // differential input (V), 1 the slot lines, 2 the reset phases, and 3 writes
  // the differential output to the sample file. With +sine_hz the input is a
  // sine of amplitude +sine_v (V, differential) from +sine_ns on.
  initial begin : run
    string events, samples;
    int    source, sink, kind, count;
    real   when, number, frequency, amplitude, begin_ns;
    if (!$value$plusargs("events=%s", events) || !$value$plusargs("samples=%s", samples))
      $fatal(1, "model_tb: needs +events=FILE and +samples=FILE");
    source = $fopen(events, "r");
    sink = $fopen(samples, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "model_tb: can't open %s or %s", events, samples);
    inp = 0.0;
    inn = 0.0;
    if ($value$plusargs("sine_hz=%f", frequency)) begin
      if (!$value$plusargs("sine_v=%f", amplitude) || !$value$plusargs("sine_ns=%f", begin_ns))
        $fatal(1, "model_tb: a sine needs +sine_hz, +sine_v and +sine_ns");
      fork
        forever begin
          #(STEP);
          if ($realtime >= begin_ns) begin
            inp = 0.5 * amplitude * $sin(2.0 * PI * frequency * ($realtime - begin_ns) * 1e-9);
            inn = -inp;
          end
        end
      join_none
    end
    slot = 4'b0000;
    rst_ph = 4'b0000;
    forever begin
      count = $fscanf(source, "%f %d %f\n", when, kind, number);
      if (count <= 0)
        break;
      if (count != 3)
        $fatal(1, "model_tb: garbled line in %s", events);
      if (when > $realtime)
        #(when - $realtime);
      case (kind)
        0: begin inp = 0.5 * number; inn = -0.5 * number; end
        1: slot = $rtoi(number);
        2: rst_ph = $rtoi(number);
        3: $fdisplay(sink, "%.6f %.9e %0d", $realtime, outp - outn, dut.shown);
        default: $fatal(1, "model_tb: kind %0d in %s", kind, events);
      endcase
    end
    $fclose(sink);
    $finish;
  end

endmodule
