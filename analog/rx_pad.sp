* ==============================================================================
* rx_pad.sp  Receive pad with ESD diodes and pad metal
* ==============================================================================
.subckt rx_pad PAD VDD VSS

* esd
XDUP VDD PAD VSS diodevdd_2kv
XDDN VDD PAD VSS diodevss_2kv

* pad metal
CPAD PAD VSS 68f    $ pad and ring, bringing the pad to 200 fF with the diodes, cal_short and wire

.ends rx_pad
