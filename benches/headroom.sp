mastrel headroom: V_DS against V_DSAT of every transistor, channel at rest
.param cd=7p ileak=0.05n tdep=5u
.include channel_static.inc
.include detector.inc

.control
set num_threads=1
* Plain show cuts instance names at 21 characters, which leaves the renumbered extracted
* devices ambiguous. altshow prints each instance by its full name.
set altshow
echo "mastrel headroom operating points" > headroom_op.txt

* two leakages, vref at its level and 20 mV either side
foreach leakage 0.05n 0.5n
  alterparam ileak=$leakage
  reset
  foreach reference 0.65 0.63 0.67
    alter vvref dc=$reference
    * The case goes to the log too, so that a failed operating point, which ngspice
    * replaces by a transient one with no more than a note, names its case.
    echo "headroom case $leakage $reference"
    op
    echo "case $leakage $reference" >> headroom_op.txt
    print v(vref) @gleak[gain] >> headroom_op.txt
    show m : vds vdsat vgs vth id >> headroom_op.txt
  end
end
echo "end" >> headroom_op.txt
.endc
.end
