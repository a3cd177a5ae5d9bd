* --------------------------------------------------------------------------
* sparam_hand.spice
* Ideal three-port hand check of the sparam post script
* --------------------------------------------------------------------------

* RFIN arm and centre node
VRFIN  rfin 0 dc 0 ac 1 portnum 1 z0 50
RIN    rfin centre 10
RSHUNT centre 0 100

* OUTP arm
RP     centre outp 50
VOUTP  outp 0 dc 0 ac 0 portnum 2 z0 50

* OUTN arm, driven from an inverted copy of the centre node
EINV   inverted 0 centre 0 -1
RN     inverted outn 50
VOUTN  outn 0 dc 0 ac 0 portnum 3 z0 50

.control
set num_threads=1
sp lin 11 0.95e9 1.45e9
wrdata sparam.txt s_1_1 s_2_1 s_3_1 s_1_2 s_2_2 s_3_2 s_1_3 s_2_3 s_3_3
.endc
.end
