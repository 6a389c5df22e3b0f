pixel bench
* ==============================================================================
* pixel.sp  Tile pixel margins: C_P, M6 tails, frame length
* ==============================================================================
* The tile and its column load are those of the step bench. The margins are
* taken against the mean step of pixel a0 over 20 events at nominal M6, and
* the mismatch run stays with the step bench, so this deck runs once a corner.

.include $ROOT/benches/filcount_rail.spice
.param vsnom=0.2
.options method=gear reltol=1e-4 num_threads=1

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tslot=0.1u
.param topen={tslot+2u}
.param tfirst={topen+2u}
.param nevents=20
.param tread={tfirst+nevents*1u}
.param tclose={tread+2u}

* sigma of ln(I) of M6 against its replica, held by the discharge_spread row
.param m6sigma=0.30

* Part of M5's channel capacitance that the anode drives into X while M5
* conducts, fitted once at tt from the charge through M5's drain.
.param cch5=0.15f

* C_P is read well above M6's corner, below 100 MHz, and well below the
* pole of M2's channel with X, above 1 GHz.
.param fcp=500meg

.include $ROOT/benches/filcount_fixture.spice

.csparam slot_time={tslot}
.csparam first_time={tfirst}
.csparam open_time={topen}
.csparam close_time={tclose}
.csparam read_time={tread}
.csparam deselect_time={tdeselect}
.csparam signal_time={tsignal}
.csparam reset_time={trst}
.csparam reference_time={treference}
.csparam event_count={nevents}
.csparam row_rail={vrow}
.csparam sigma={m6sigma}
.csparam cp_frequency={fcp}
.csparam channel_ff={cch5*1e15}
.csparam vs_nominal={vsnom}

.control
save v(c_a0) v(p_a0) v(p_a1) v(p_b0) v(p_b1) v(x_a0) v(anode_a0) v(vs) v(vg)

* Values cross from one analysis plot to the next as variables.
set slot = "$&slot_time"
set first = "$&first_time"
set open = "$&open_time"
set close = "$&close_time"
set read = "$&read_time"
set deselect = "$&deselect_time"
set signal = "$&signal_time"
set reference_sample = "$&reference_time"
set events = "$&event_count"
let weak = exp(-4.5*sigma)
let strong = exp(4.5*sigma)
let reference_current = @i.xbias.ig[dc]
set weak_factor = "$&weak"
set strong_factor = "$&strong"
set bias_current = "$&reference_current"

* ------------------------------------------------------------------------------
* C_P of each pixel
* ------------------------------------------------------------------------------

* The gate is open and every anode low, so X and P form one node. An AC
* current into P gives C_P = Im(1/v)/w. The counters stay at the flush level
* of the power-up reset, which gives the operating point a firm C.
alter vtg dc = $&row_rail
alter vtgb dc = 0
foreach pixel a0 a1 b0 b1
  alter icp$pixel acmag = 1
  ac lin 1 $&cp_frequency $&cp_frequency
  let cp_ff = imag(1/v(p_$pixel))/(2*pi*real(frequency))*1e15
  set cp_$pixel = "$&cp_ff"
  alter icp$pixel acmag = 0
end
compose cp_values values $cp_a0 $cp_a1 $cp_b0 $cp_b1
let cp_spread_pct = (vecmax(cp_values) - vecmin(cp_values))/mean(cp_values)*100
echo "cp_a0_ff = $cp_a0"
echo "cp_a1_ff = $cp_a1"
echo "cp_b0_ff = $cp_b0"
echo "cp_b1_ff = $cp_b1"
echo "cp_spread_pct = $&cp_spread_pct"

* C_T and C_OV5 of pixel a0
* C_T is read at C as C_P is at P. With M5 off, an AC drive of the anode
* reaches P through the anode's whole coupling to X and P, so C_OV5 is C_P
* times that ratio.
alter icta0 acmag = 1
ac lin 1 $&cp_frequency $&cp_frequency
let ct_ff = imag(1/v(c_a0))/(2*pi*real(frequency))*1e15
set ct_a0 = "$&ct_ff"
alter icta0 acmag = 0
alter iana0 acmag = 1
ac lin 1 $&cp_frequency $&cp_frequency
let cov5_ff = $cp_a0*real(v(p_a0)/v(anode_a0))
set cov5_a0 = "$&cov5_ff"
alter iana0 acmag = 0
echo "ct_a0_ff = $ct_a0"
echo "cov5_a0_ff = $cov5_a0"
reset

* ------------------------------------------------------------------------------
* Reference step, twenty events at nominal M6
* ------------------------------------------------------------------------------

* Every transient takes steps of up to 20 ns between events.
* This run goes on 100 ns past the closing, so that it holds both gate edges.
* Each edge kicks VG at once, and the generator then only brings it back.

let stop = $close + 100n
tran 1n $&stop 0 20n
let before_first = $first - 50n
let after_first = $first + 950n
let after_last = $first + ($events - 1)*1u + 950n
meas tran c_start find v(c_a0) at=$&before_first
meas tran c_first find v(c_a0) at=$&after_first
meas tran c_end find v(c_a0) at=$&after_last
let step_mv = (c_start - c_end)/$events*1000
let first_step_mv = (c_start - c_first)*1000
echo "reference_step_mv = $&step_mv"
echo "reference_first_step_mv = $&first_step_mv"

* VG's excursion over the opening and the closing
let before_open = $open - 50n
let window_end = $close + 100n
meas tran vg_level find v(vg) at=$&before_open
meas tran vg_high max v(vg) from=$open to=$&window_end
meas tran vg_low min v(vg) from=$open to=$&window_end
let vg_rise = vg_high - vg_level
let vg_fall = vg_level - vg_low
* larger of the rise and the fall
let vg_excursion_mv = (vg_rise + vg_fall + abs(vg_rise - vg_fall))/2*1000
echo "vg_excursion_mv = $&vg_excursion_mv"

set step_nominal = "$&step_mv"
set first_nominal = "$&first_step_mv"

* step equation against the run
* V_T5 is V_EB less X's peak in the first event, so the equation's first
* term is C_P times X's rise from V_S.
let event_end = $first + 20n
meas tran x_peak max v(x_a0) from=$first to=$&event_end
meas tran anode_peak max v(anode_a0) from=$first to=$&event_end
meas tran vs_level find v(vs) at=$&before_first
let vt5_v = anode_peak - x_peak
let equation_step_mv = ($cp_a0*(x_peak - vs_level) - $cov5_a0*anode_peak)/$ct_a0*1000
let equation_error_pct = (equation_step_mv - step_mv)/step_mv*100
echo "vt5_v = $&vt5_v"
echo "anode_peak_v = $&anode_peak"
echo "equation_step_mv = $&equation_step_mv"
echo "equation_error_pct = $&equation_error_pct"
set x_top = "$&x_peak"
set vs_low = "$&vs_level"
set anode_top = "$&anode_peak"
set step_run = "$&step_mv"

* corrected step equation
* C_P falls as X rises, so it is read again with X and P at the middle of
* their swing. While M5 conducts, the anode also charges X through part of
* M5's channel capacitance, C_CH5, which the overlap term leaves out.
let middle = (x_peak + vs_level)/2
alter vvs dc = $&middle
alter vtg dc = $&row_rail
alter vtgb dc = 0
alter icpa0 acmag = 1
ac lin 1 $&cp_frequency $&cp_frequency
let cp_middle_ff = imag(1/v(p_a0))/(2*pi*real(frequency))*1e15
alter icpa0 acmag = 0
alter vvs dc = $&vs_nominal
echo "cp_middle_ff = $&cp_middle_ff"
let corrected_step_mv = (cp_middle_ff*($x_top - $vs_low) - ($cov5_a0 + channel_ff)*$anode_top)/$ct_a0*1000
let corrected_error_pct = (corrected_step_mv - $step_run)/$step_run*100
echo "corrected_step_mv = $&corrected_step_mv"
echo "corrected_error_pct = $&corrected_error_pct"
reset

* ------------------------------------------------------------------------------
* First and second events with M6 4.5 sigma weak
* ------------------------------------------------------------------------------

* The VG reference drops by the current ratio of an M6 drawn 4.5 sigma weak
* against its replica, about the tail of a QVGA array.
alter @i.xbias.ig[dc] = $bias_current*$weak_factor
let stop = $first + 2u
tran 1n $&stop 0 20n
let before_first = $first - 50n
let after_first = $first + 950n
let after_second = $first + 1950n
meas tran weak_start find v(c_a0) at=$&before_first
meas tran weak_first find v(c_a0) at=$&after_first
meas tran weak_second find v(c_a0) at=$&after_second
let weak_first_step_mv = (weak_start - weak_first)*1000
let weak_second_step_mv = (weak_first - weak_second)*1000
let first_step_ratio = weak_first_step_mv/$step_nominal
let second_step_ratio = weak_second_step_mv/$step_nominal
echo "weak_first_step_mv = $&weak_first_step_mv"
echo "weak_second_step_mv = $&weak_second_step_mv"
echo "first_step_ratio = $&first_step_ratio"
echo "second_step_ratio = $&second_step_ratio"

* ------------------------------------------------------------------------------
* First event with M6 4.5 sigma strong
* ------------------------------------------------------------------------------

* The step grows with M6's current by the charge that M6 draws through M5
* during the anode dwell. Against the nominal first step, that gives the
* share of the strong step that M6 carries.
alter @i.xbias.ig[dc] = $bias_current*$strong_factor
let stop = $first + 1u
tran 1n $&stop 0 20n
let before_first = $first - 50n
let after_first = $first + 950n
meas tran strong_start find v(c_a0) at=$&before_first
meas tran strong_first find v(c_a0) at=$&after_first
let strong_first_step_mv = (strong_start - strong_first)*1000
let dwell_share = (strong_first_step_mv - $first_nominal)/strong_first_step_mv
let dwell_share_pct = dwell_share*$strong_factor/($strong_factor - 1)*100
echo "strong_first_step_mv = $&strong_first_step_mv"
echo "dwell_share_pct = $&dwell_share_pct"
alter @i.xbias.ig[dc] = $bias_current

* ------------------------------------------------------------------------------
* Zero-event offset after a short and a long frame
* ------------------------------------------------------------------------------

* The gate stays closed and no event comes. Row 0 is read 2 us and 100 us
* after its deselection, and the offset is the reset sample less the signal
* sample in events of the nominal step.
alterparam topen=1
alterparam tclose=2
alterparam tfirst=3
foreach frame 2u 100u
  let frame_read = $slot + $deselect + $frame
  set frame_read = "$&frame_read"
  alterparam tread=$frame_read
  reset
  let stop = $frame_read + 1u
  tran 1n $&stop 0 20n
  let signal_sample = $frame_read + $signal
  let reset_sample = $frame_read + $reference_sample
  meas tran frame_signal find v(c_a0) at=$&signal_sample
  meas tran frame_reset find v(c_a0) at=$&reset_sample
  let frame_offset = (frame_reset - frame_signal)*1000/$step_nominal
  set offset_$frame = "$&frame_offset"
end
let offset_short_events = $offset_2u
let offset_long_events = $offset_100u
let frame_change_events = abs(offset_long_events - offset_short_events)
echo "offset_short_events = $&offset_short_events"
echo "offset_long_events = $&offset_long_events"
echo "frame_change_events = $&frame_change_events"

.endc
.end
