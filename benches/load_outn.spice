* load of outn, the same as that of out: the probe reads the current sunk
Voutn outpn outn 0
XRloadn outpn loadn 0 rppd w=1u l=7.51u b=0
Vloadn loadn 0 1.0
XCloadn outpn 0 cap_cmim w=18.26u l=18.26u
