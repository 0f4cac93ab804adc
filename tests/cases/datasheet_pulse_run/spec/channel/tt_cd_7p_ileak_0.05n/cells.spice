* The cells of bench channel
* preamp, extracted by Magic
.subckt preamp in amp
.ends preamp
* shaper_slow
.subckt shaper_slow in out
.ends shaper_slow
