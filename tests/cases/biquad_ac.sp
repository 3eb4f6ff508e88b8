gm-c biquad and rc lowpass, ac sweep
.param pi=3.141592653589793
.param fc=@FC@ q=@Q@ gain=@GAIN@ fclp=@FCLP@ fpole=@FPOLE@ cap=1n
.param gm={2*pi*fc*cap} gq={gm/q}

vin vin 0 dc 0 ac 1

* bandpass at core, integrator at int
gin 0 core vin 0 {gain*gq}
gq core 0 core 0 {gq}
gfb core 0 int 0 {gm}
c1 core 0 {cap}
gint 0 int core 0 {gm}
c2 int 0 {cap}

* output pole at fpole
gout 0 bp core 0 1m
rout bp 0 1k
cout bp 0 {1/(2*pi*fpole*1k)}

* first-order lowpass
rlp vin lp {1/(2*pi*fclp*cap)}
clp lp 0 {cap}

.control
set num_threads=1
set filetype=@FILETYPE@
ac dec @DENSITY@ @FSTART@ @FSTOP@
write ac.raw @TRACES@
.endc
.end
