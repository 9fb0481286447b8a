Threshold spread by source
==========================

The threshold sigma of the channel is split by giving mismatch to one group of devices at a
time. ``make spread`` (``scripts/spread.py``, groups in ``drusk/spread.py``) copies the five
reduced extractions and the jot model, writes ``mm_ok=0`` on every MOS, cap_cmim and rppd
outside the group, and runs the threshold bench with fixed-seed samples through a scratch
copy of ``signoff/drusk.toml`` whose cells name those copies. Devices of the DDA are told
apart by model and gate net, so the same rules serve the schematic and the extraction:

=================  ==============================================================
Group              Devices
=================  ==============================================================
signal_pair        PMOS with the gate on QP or QN (XMsp, XMsn)
threshold_pair     PMOS with the gate on THP or THN (XMtp, XMtn)
loads              NMOS with the gate on VB (the load stacks and their replica)
common_mode        NMOS with the gate on S (XMkp1, XMkp2, XMkn1, XMkn2)
tails              PMOS with the gate on PB (XMts, XMtt1, XMtt2, XMrs)
sense_resistors    the rppd of XRp and XRn
dda_other          the rest of the DDA (cascodes, output capacitors, power-down logic)
=================  ==============================================================

The mismatch of a device acts on the threshold almost linearly, so the variances of groups
that share no device add up to that of the whole channel.
