* two-stage macromodel with cascoded miller compensation for the p2 check; ideal elements, test decks only
* the test inserts the .param lines of the element values after this title
vin in 0 dc 0 ac 1

* first stage into the folding node
gin fold 0 in 0 {gm_in}
rfold fold 0 {r_fold}
cfold fold 0 {c_fold}

* cascode from the folding node to the output gates
gcas gate fold 0 fold {gm_cas}
rgate gate 0 {r_gate}
c1 gate 0 {c1}

* output stage
gout out 0 gate 0 {gm_out}
rout out 0 {r_out}
cl out 0 {cl}

* miller capacitor to the cascode source
cc out fold {cc}

.control
set num_threads=1
ac dec 200 0.1 1g
let phase = 180 / pi * cph(v(out))
meas ac gain_db find vdb(out) at=0.1
meas ac f_p1 when phase=-45
meas ac f_p2 when phase=-135
meas ac f_unity when vdb(out)=0
.endc
.end
