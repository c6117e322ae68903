abecam cosim, self-test sequencer in Verilator driving the whole macro
* ---------------------------------------------------------------------------
* cosim.sp    self-test sequencer co-simulated with the macro
* ---------------------------------------------------------------------------

.include ../cells/abecam.sp
.include ../cells/cam_array.sp
.include ../cells/cam_pair.sp
.include ../cells/cam_word.sp

.param vdd=1.2

* The default sparse solver is five times slower than KLU on the whole macro.
.option klu

* ---------------------------------------------------------------------------
* Supply, clock and sequencer control
* ---------------------------------------------------------------------------

VDD VDD 0 {vdd}
VSS VSS 0 0

VCLK PCLK VSS PULSE(0 {vdd} 2.5n 50p 50p 2.45n 5n)
RCLK PCLK CLK 50

* Reset is held over the first CLK falling edge, so the sequencer launches
* its first write at 10 ns.
VRST    RST_N   VSS PWL(0 0 6.25n 0 6.30n {vdd})
VTEST   TEST_EN VSS {vdd}

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------

* A single threshold at VDD/2 keeps unknown states away from the Verilog.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_pin   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model sequencer d_cosim simulation="$ROOT/build/cosim/abecam_bist_cosim.so" delay=1p

ACONTROL [CLK RST_N TEST_EN] [seq_clk seq_rst_n seq_test_en] to_logic
AMATCH [MATCH15 MATCH14 MATCH13 MATCH12 MATCH11 MATCH10 MATCH9 MATCH8
+ MATCH7 MATCH6 MATCH5 MATCH4 MATCH3 MATCH2 MATCH1 MATCH0]
+ [seq_match15 seq_match14 seq_match13 seq_match12 seq_match11 seq_match10 seq_match9 seq_match8
+ seq_match7 seq_match6 seq_match5 seq_match4 seq_match3 seq_match2 seq_match1 seq_match0] to_logic

* Pins run from the most significant bit of each vector: in_vec, then out_vec.
ASEQ [seq_clk seq_rst_n seq_test_en
+ seq_match15 seq_match14 seq_match13 seq_match12 seq_match11 seq_match10 seq_match9 seq_match8
+ seq_match7 seq_match6 seq_match5 seq_match4 seq_match3 seq_match2 seq_match1 seq_match0]
+ [seq_key15 seq_key14 seq_key13 seq_key12 seq_key11 seq_key10 seq_key9 seq_key8
+ seq_key7 seq_key6 seq_key5 seq_key4 seq_key3 seq_key2 seq_key1 seq_key0
+ seq_we seq_a3 seq_a2 seq_a1 seq_a0 seq_pass seq_fail
+ seq_fail_idx3 seq_fail_idx2 seq_fail_idx1 seq_fail_idx0 seq_cb_done] sequencer

* key word to both KEY and DIN
AKEY [seq_key0 seq_key1 seq_key2 seq_key3 seq_key4 seq_key5 seq_key6 seq_key7
+ seq_key8 seq_key9 seq_key10 seq_key11 seq_key12 seq_key13 seq_key14 seq_key15]
+ [PKEY0 PKEY1 PKEY2 PKEY3 PKEY4 PKEY5 PKEY6 PKEY7
+ PKEY8 PKEY9 PKEY10 PKEY11 PKEY12 PKEY13 PKEY14 PKEY15] to_pin
ADIN [seq_key0 seq_key1 seq_key2 seq_key3 seq_key4 seq_key5 seq_key6 seq_key7
+ seq_key8 seq_key9 seq_key10 seq_key11 seq_key12 seq_key13 seq_key14 seq_key15]
+ [PDIN0 PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7
+ PDIN8 PDIN9 PDIN10 PDIN11 PDIN12 PDIN13 PDIN14 PDIN15] to_pin
AWRITE [seq_we seq_a0 seq_a1 seq_a2 seq_a3] [PWE PA0 PA1 PA2 PA3] to_pin

* status for the checks
ASTATUS [seq_pass seq_fail seq_cb_done seq_fail_idx0 seq_fail_idx1 seq_fail_idx2 seq_fail_idx3]
+ [PASS FAIL CB_DONE FAIL_IDX0 FAIL_IDX1 FAIL_IDX2 FAIL_IDX3] to_pin

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------

RKEY0  PKEY0  KEY0  50
RKEY1  PKEY1  KEY1  50
RKEY2  PKEY2  KEY2  50
RKEY3  PKEY3  KEY3  50
RKEY4  PKEY4  KEY4  50
RKEY5  PKEY5  KEY5  50
RKEY6  PKEY6  KEY6  50
RKEY7  PKEY7  KEY7  50
RKEY8  PKEY8  KEY8  50
RKEY9  PKEY9  KEY9  50
RKEY10 PKEY10 KEY10 50
RKEY11 PKEY11 KEY11 50
RKEY12 PKEY12 KEY12 50
RKEY13 PKEY13 KEY13 50
RKEY14 PKEY14 KEY14 50
RKEY15 PKEY15 KEY15 50

RDIN0  PDIN0  DIN0  50
RDIN1  PDIN1  DIN1  50
RDIN2  PDIN2  DIN2  50
RDIN3  PDIN3  DIN3  50
RDIN4  PDIN4  DIN4  50
RDIN5  PDIN5  DIN5  50
RDIN6  PDIN6  DIN6  50
RDIN7  PDIN7  DIN7  50
RDIN8  PDIN8  DIN8  50
RDIN9  PDIN9  DIN9  50
RDIN10 PDIN10 DIN10 50
RDIN11 PDIN11 DIN11 50
RDIN12 PDIN12 DIN12 50
RDIN13 PDIN13 DIN13 50
RDIN14 PDIN14 DIN14 50
RDIN15 PDIN15 DIN15 50

RWE PWE WE 50
RA0 PA0 A0 50
RA1 PA1 A1 50
RA2 PA2 A2 50
RA3 PA3 A3 50

XMACRO CLK KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14
+ DIN15 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11
+ MATCH12 MATCH13 MATCH14 MATCH15 VDD VSS abecam

* output routing and a flip-flop input on every MATCH
CM0  MATCH0  VSS 5f
CM1  MATCH1  VSS 5f
CM2  MATCH2  VSS 5f
CM3  MATCH3  VSS 5f
CM4  MATCH4  VSS 5f
CM5  MATCH5  VSS 5f
CM6  MATCH6  VSS 5f
CM7  MATCH7  VSS 5f
CM8  MATCH8  VSS 5f
CM9  MATCH9  VSS 5f
CM10 MATCH10 VSS 5f
CM11 MATCH11 VSS 5f
CM12 MATCH12 VSS 5f
CM13 MATCH13 VSS 5f
CM14 MATCH14 VSS 5f
CM15 MATCH15 VSS 5f

* ---------------------------------------------------------------------------
* Run and checks
* ---------------------------------------------------------------------------

.save v(vdd) v(clk) v(we) v(a0) v(a1) v(a2) v(a3)
+ v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7)
+ v(key8) v(key9) v(key10) v(key11) v(key12) v(key13) v(key14) v(key15)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(pass) v(fail) v(cb_done) v(fail_idx0) v(fail_idx1) v(fail_idx2) v(fail_idx3)

.control

* XSPICE lowers trtol to 1 whenever an A device is present, which slows the
* macro severalfold. The other whole-macro benches run with ngspice's
* default of 7, so it is restored here.
set xtrtol=7

* The search of step n is launched on CLK falling edge n + 2, its MATCH is
* captured on the next edge and compared on the edge after that, so CB_DONE
* rises on edge 39. The run ends 2 ns later, inside cycle 40.
tran 100p 197n

* Every measure starts from an impossible value, so that one that finds
* nothing is counted as missing and cannot pass for a reading.
let missing  = 0
let failures = 0

let vdd_level = -1e3
meas tran vdd_level find v(vdd) at=1n
let missing   = missing + (vdd_level lt -1)
let threshold = 0.5 * vdd_level
let margin    = vdd_level

* Inverting both the entries and the key leaves each match vector as it
* was in the checkerboard: keys AAAA, 5555, 5555, AAAA hit 5555, AAAA,
* 5555, AAAA. The key word at the pins is printed as key_s0 to key_s3.
compose edges    values 19 20 37 38
compose expected values 21845 43690 21845 43690

* KEY at CLK rising and MATCH at its capture on the next CLK falling
foreach search 0 1 2 3
  let edge = edges[$search]
  let t_search_s$search  = -1e3
  let t_capture_s$search = -1e3
  meas tran t_search_s$search  when v(clk)=$&threshold rise=$&edge
  meas tran t_capture_s$search when v(clk)=$&threshold fall=$&edge
  let search_time  = t_search_s$search
  let capture_time = t_capture_s$search
  let missing  = missing + (search_time lt 0) + (capture_time lt 0)
  let key_word = 0
  let vector   = expected[$search]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let key_s{$search}_b$bit   = -1e3
    let match_s{$search}_w$bit = -1e3
    meas tran key_s{$search}_b$bit   find v(key$bit)   at=$&search_time
    meas tran match_s{$search}_w$bit find v(match$bit) at=$&capture_time
    let key_level = key_s{$search}_b$bit
    let level     = match_s{$search}_w$bit
    let missing   = missing + (key_level lt -1) + (level lt -1)
    let key_word  = key_word + (key_level gt threshold) * 2^$bit
    let want      = floor(vector / 2^$bit) % 2
    let failures  = failures + ((level gt threshold) ne want)
    let distance  = (level - threshold) * (2 * want - 1)
    if distance lt margin
      let margin = distance
    end
  end
  let key_s$search = key_word
end

* sequencer status at the end
let cb_done_end = -1e3
let fail_end    = -1e3
meas tran cb_done_end find v(cb_done) at=196.9n
meas tran fail_end    find v(fail)    at=196.9n
let missing  = missing + (cb_done_end lt -1) + (fail_end lt -1)
let failures = failures + (cb_done_end lt threshold) + (fail_end gt threshold)

if missing gt 0
  echo "cosim: $&missing measures found nothing, so no failure count is given"
  quit 1
end

foreach search 0 1 2 3
  let key_word = key_s$search
  echo "key_s$search = $&key_word"
end
if cb_done_end gt threshold
  meas tran t_cb_done when v(cb_done)=$&threshold rise=1
  let cb_done_ns = t_cb_done * 1e9
  echo "cb_done_ns = $&cb_done_ns"
end
let match_margin_frac = margin / vdd_level
echo "match_margin_frac = $&match_margin_frac"
echo "failures = $&failures"

.endc

.end
