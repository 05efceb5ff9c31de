diaring phase noise estimate from stage current noise and the ring's edges
.include diaring_fixture.spice
.param band0=0 band1=0 band2=1 vtune=0.9
* replica of one stage's shared source and sink, sized as in the ring stage
.param sink_width=98 sink_fingers=56 source_width=343.2 source_fingers=48 source_length=0.5

* stage current replica on a bias copy of its own
Vreplica vreplica 0 {supply}
Ibias_replica 0 ibias_replica 20u
Rbias_replica ibias_replica 0 1meg
Vreplica_tune replica_tune 0 {vtune} ac 1
xbias replica_tune ibias_replica vreplica bias_p bias_n vreplica 0 vtoi
Vsink_drain sink_drain 0 0.5
Vsink_sense sink_drain sink 0
XMsink sink bias_n 0 0 sky130_fd_pr__nfet_01v8 W={sink_width} L=0.7 nf={sink_fingers} ad={0.145*sink_width} as={0.145*sink_width} pd={sink_width+0.29*sink_fingers} ps={sink_width+0.29*sink_fingers}
Vsource_drain source_drain 0 {supply-0.3}
Vsource_sense source source_drain 0
XMsource source bias_p vreplica vreplica sky130_fd_pr__pfet_01v8_lvt W={source_width} L={source_length} nf={source_fingers} ad={0.145*source_width} as={0.145*source_width} pd={source_width+0.29*source_fingers} ps={source_width+0.29*source_fingers}

* noiseless current sense, 1 V per A
Hsink_sense sink_noise 0 Vsink_sense 1
Hsource_sense source_noise 0 Vsource_sense 1
Rsink_noise sink_noise 0 1meg noisy=0
Rsource_noise source_noise 0 1meg noisy=0
.save v(vdd) v(en) v(ck0) v(xdut.p1) i(vsink_sense) i(vsource_sense)

.control
set wr_singlescale
set wr_vecnames
option sparse
* the noise vectors are kept only with every vector saved
save all

* stage current noise at the 1 MHz offset
op
let sink_current = abs(i(vsink_sense))
let source_current = abs(i(vsource_sense))
set sink_amps = "$&sink_current"
set source_amps = "$&source_current"
noise v(sink_noise) vreplica_tune lin 1 1meg 1meg
let sink_density = onoise_spectrum^2
set sink_noise = "$&sink_density"
destroy all
noise v(source_noise) vreplica_tune lin 1 1meg 1meg
let source_density = onoise_spectrum^2
set source_noise = "$&source_density"
destroy all
echo "sink $sink_amps $sink_noise" > noise_stage.txt
echo "source $source_amps $source_noise" >> noise_stage.txt

* edges of the running ring
tran 25p 110n
wrdata noise_edges.txt v(vdd) v(en) v(ck0) v(xdut.p1)
.endc
