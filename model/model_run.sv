// One run of the stage's model: PWM at a fixed duty into the bench's coil, capacitor and load

`timescale 1ps / 1fs
`default_nettype none

module model_run;

  localparam real Period = 10e-9;
  localparam real FirstEdge = 2e-9;
  localparam real Vddd = 1.2;
  localparam real CoarseEvery = 100e-12;

  logic pwm, en, xc_flag, dio_flag;
  real  rload, vx, vout, il, pdr, ndr, pfb, nfb, i_hs, i_ls;

  iwads_model stage (.*);

  real duty, iload, step_load, step_at, en_at, fine_from, stop, vb;
  int  cycles, fine, coarse;
  string fine_path, coarse_path;

  // PWM from the first edge on, as the transistor benches give it
  initial begin
    pwm = 0;
    #(FirstEdge * 1e12);
    forever begin
      pwm = 1;
      #(duty * Period * 1e12);
      pwm = 0;
      #((1.0 - duty) * Period * 1e12);
    end
  end

  initial begin
    if (!$value$plusargs("duty=%f", duty) || !$value$plusargs("iload=%f", iload) ||
        !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("vb=%f", vb))
      $fatal(1, "model_run: +duty, +iload, +cycles and +vb are needed");
    en_at = 0.0;
    step_at = 1.0;
    step_load = iload;
    fine_from = 1.0;
    void'($value$plusargs("en_at=%f", en_at));
    void'($value$plusargs("step_at=%f", step_at));
    void'($value$plusargs("step_load=%f", step_load));
    void'($value$plusargs("fine_from=%f", fine_from));
    stop = FirstEdge + cycles * Period;

    fine = 0;
    coarse = 0;
    if ($value$plusargs("fine=%s", fine_path)) begin
      fine = $fopen(fine_path, "w");
      $fdisplay(fine, "time v(vx) v(pdr) v(ndr) v(pwm) i_hs i_ls v(vb) v(xdut.pfb) v(xdut.nfb)");
    end
    if ($value$plusargs("coarse=%s", coarse_path)) begin
      coarse = $fopen(coarse_path, "w");
      $fdisplay(coarse, "time v(vout) i(l1) v(vx)");
    end

    rload = 1.2 / iload;
    en = (en_at <= 0.0);
  end

  // enable and load step
  initial begin
    #1;
    if (en_at > 0.0) begin
      #(en_at * 1e12 - 1);
      en = 1;
    end
  end

  initial begin
    #1;
    if (step_at < 1.0) begin
      #(step_at * 1e12 - 1);
      rload = 1.2 / step_load;
    end
  end

  // records
  real now;
  initial begin
    #(CoarseEvery * 1e12);
    forever begin
      now = $realtime * 1e-12;
      if (fine != 0 && now >= fine_from)
        $fdisplay(fine, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e", now, vx, pdr, ndr,
                  pwm ? Vddd : 0.0, (i_hs < 0.0) ? -i_hs : i_hs, (i_ls < 0.0) ? -i_ls : i_ls, vb, pfb, nfb);
      if (coarse != 0 && $rtoi(now * 1e12) % $rtoi(CoarseEvery * 1e12) == 0)
        $fdisplay(coarse, "%.6e %.6e %.6e %.6e", now, vout, il, vx);
      if (now >= stop) begin
        if (fine != 0) $fclose(fine);
        if (coarse != 0) $fclose(coarse);
        $display("model_run done");
        $finish;
      end
      if (fine != 0 && now >= fine_from - CoarseEvery) #1;
      else #(CoarseEvery * 1e12);
    end
  end

endmodule

`default_nettype wire
