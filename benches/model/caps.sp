Horvan model parameters: kit MIM capacitance of the unit, the bridge and CsR at the corner

.include header.spice

* each capacitor on its own 1 V AC source; C = Im(I)/(2 pi f)
vunit nunit 0 dc 0.6 ac 1
xunit nunit 0 cap_cmim w=2.6u l=2.6u
vbridge nbridge 0 dc 0.6 ac 1
xbridge nbridge 0 cap_cmim w=2.58u l=2.58u
vcsr ncsr 0 dc 0.6 ac 1
xcsr ncsr 0 cap_cmim w=1.84u l=1.84u

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = -imag(i(vunit))/(2*pi*1e6)
let bridge = -imag(i(vbridge))/(2*pi*1e6)
let csr = -imag(i(vcsr))/(2*pi*1e6)
echo "unit_f = $&unit"
echo "bridge_cap_f = $&bridge"
echo "csr_f = $&csr"
.endc
.end
