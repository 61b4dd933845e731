* Capacitor-T section without its bleed, a planted case for the DC-path check

* c2 and b2 reach vss only through capacitors, so the check must name both.
.subckt apn_no_bleed in out vss
XLa2 in out coil l=262p
XCa2a in c2 cap_cmim w=7.45u l=7.45u
XCa2b c2 out cap_cmim w=7.45u l=7.45u
XLb2 c2 b2 coil l=107p
XCb2 b2 vss cap_cmim w=11.68u l=11.69u
.ends apn_no_bleed
