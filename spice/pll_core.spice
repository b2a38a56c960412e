* Devsyn analog top

* The calibration logic sits outside this cell. Its outputs enter through
* the l_* ports, each buffered here by a logic_buf, and it reads refi and
* comp_q. vctrl is brought out as the filter's test pin.

.subckt pll_core vdd vss ref ibias band2 band1 band0 nsel3 nsel2 nsel1 nsel0
+ lo_p lo_n vctrl refi comp_q
+ l_cal l_pump_en l_sense_rst l_pfd_clr l_comp_clk l_div_rst
+ l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_trim_half l_cal_done cal_done

* bias and reference
xbias ibias ib_vco ib_cp ib_buf vdd vss bias
xrefbuf ref refi vdd vss refbuf

* logic outputs into the analog blocks
xb_cal l_cal cal vdd vss logic_buf
xb_pump l_pump_en pump_en vdd vss logic_buf
xb_srst l_sense_rst sense_rst vdd vss logic_buf
xb_clr l_pfd_clr pfd_clr vdd vss logic_buf
xb_cclk l_comp_clk comp_clk vdd vss logic_buf
xb_drst l_div_rst div_rst vdd vss logic_buf
xb_t4 l_trim4 trim4 vdd vss logic_buf
xb_t3 l_trim3 trim3 vdd vss logic_buf
xb_t2 l_trim2 trim2 vdd vss logic_buf
xb_t1 l_trim1 trim1 vdd vss logic_buf
xb_t0 l_trim0 trim0 vdd vss logic_buf
xb_th l_trim_half trim_half vdd vss logic_buf
xb_done l_cal_done cal_done vdd vss logic_buf

* phase detector, pump and calibration path
xpfd refi fb cal pump_en pfd_clr up upb dn dnb vdd vss pfd
xcp up upb dn dnb cpout dummy dacin nbias ib_cp vdd vss cp
xdac trim4 trim3 trim2 trim1 trim0 trim_half dacin nbias vdd vss trim_dac
xrrbuf vctrl dummy ib_buf vdd vss rrbuf
xsense cpout vctrl vsense vref dummy cal sense_rst vdd vss sense
xcomp vsense vref comp_clk comp_q vdd vss comparator
xlpf vctrl vss lpf

* oscillator and buffers
xvco vctrl band2 band1 band0 vp vn ib_vco vdd vss vco
xvbuf vp vn ck ckb lo_p lo_n vdd vss vco_buf

* divider with retimed reset
xretime div_rst refi div_rst_q vdd vss rst_retime
xdiv2 ck div_rst_q half vdd vss div2
xcounter half nsel3 nsel2 nsel1 nsel0 div_rst_q fbc vdd vss counter
* fb reaches the PFD through a copy of refbuf, so that both PFD inputs are
* driven by the same 6/3 um output stage into about the same load. The PFD's
* input inverters delay a slow edge more than a fast one, and calibration
* does not see that delay; the counter's own 2/1 um output inverter is too
* weak for the PFD's input stage.
xfbbuf fbc fb vdd vss refbuf

* estimated wire loads
cw_vctrl vctrl vss 60f
cw_dummy dummy vss 30f
cw_cpout cpout vss 20f
cw_refi refi vss 25f
cw_fb fb vss 20f
cw_ck ck vss 8f
cw_ckb ckb vss 8f
cw_half half vss 10f
cw_rstq div_rst_q vss 15f

.ends pll_core
