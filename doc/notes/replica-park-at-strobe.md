# Replica output parked during the strobe

The OTA output of the replica was parked on v_ret both in reset and during the strobe. At the strobe the OTA output node, charged to the end of the second ramp, was connected to v_ret and moved it, and with it plate b, by about 25 mV while the comparator was deciding. The search then kept bits that it should have dropped.

The park switch now closes in reset only (spice/replica.sp). During the strobe the OTA output floats behind its open output switches, and plate b moves only with plate a as the read switch connects it to v_int.
