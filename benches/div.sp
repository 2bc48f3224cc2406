* div4_tspc divide-by-four range over input frequency

.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.param fclk_ghz=2.5
.param period={1n/fclk_ghz}
.param edge=15p

.include ../analog/div4_tspc.sp

.option method=trap

Vsupply vdd 0 {vdd}

* clock through the reference branch impedance
* starting high gives every divider net a driven level at the operating point
Vsource source 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Rsource source clk {200*res_scale}
Cclk clk 0 {2f*wire_scale}

* reset released in the second low phase
Vreset rst_n 0 pwl(0 0 {1.75*period} 0 {1.75*period+20p} {vdd})

Xdivider clk rst_n clk_div4 vdd 0 div4_tspc

* control logic input
Xload 0 vdd clk_div4 load_out INVx1_ASAP7_75t_L
Cwire clk_div4 0 {1f*wire_scale}

.control
* 2.5 GHz first, then outward in each direction until the first failure
set fmax = 0
set fmin = 100
set up_ok = 1
set down_ok = 1

foreach f 2.5 3 3.5 4 5 6 1.25 1.0 0.75 0.5 0.25
  destroy all
  let fclk = $f
  set wanted = 1
  if fclk > 2.5
    set wanted = $up_ok
  end
  if fclk < 2.5
    set wanted = $down_ok
  end

  if $wanted = 1
    alterparam fclk_ghz = $f
    reset
    let tcycle = 1e-9 / fclk
    let tstop = 23 * tcycle
    tran 1p $&tstop 0 1p

*   a failed run leaves only the constants plot, so every test below reads the sentinels
    let pass = 0
    let tfirst = -1
    let tlast = -1
    let half = mean(v(vdd)) / 2
    let tsettle = 6 * tcycle

*   three output periods timed from the first rising edge after settling
    meas tran tfirst when v(clk_div4)=$&half rise=1 from=$&tsettle
    meas tran tlast when v(clk_div4)=$&half rise=4 from=$&tsettle

    if tfirst > 0
      if tlast > tfirst
        let ratio = (tlast - tfirst) / (12 * tcycle)

*       rising edges and swing in twelve input cycles placed so that each edge sits mid-window
        let npoint = length(time)
        let high = v(clk_div4) gt half
        let before = high[0, npoint - 2]
        let after = high[1, npoint - 1]
        let tafter = time[1, npoint - 1]
        let window = (tafter ge tfirst - 2 * tcycle) and (tafter lt tfirst + 10 * tcycle)
        let rising = mean(after * (1 - before) * window) * length(window)
        let vout = v(clk_div4)[1, npoint - 1]
        let vtop = vecmax(vout * window)
        let vbottom = vecmin(vout * window + 2 * half * (1 - window))

        if abs(ratio - 1) < 0.02
          if abs(rising - 3) < 0.5
            if vtop > 1.6 * half
              if vbottom < 0.4 * half
                let pass = 1
              end
            end
          end
        end
        echo "fclk $f GHz: period ratio $&ratio, rising edges $&rising, swing $&vbottom to $&vtop V"
      end
    end

    if pass = 1
      if fclk ge 2.5
        set fmax = $f
      end
      if fclk le 2.5
        set fmin = $f
      end
    else
      echo "fclk $f GHz: fails"
      if fclk ge 2.5
        set up_ok = 0
      end
      if fclk le 2.5
        set down_ok = 0
      end
    end
  end
end

echo "fmax_ghz = $fmax"
echo "fmin_ghz = $fmin"
.endc

.end
