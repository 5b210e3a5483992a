* stand-in tsfe of ideal parts with the nets that the benches probe; at
* 1.2 V ptat_a is 0.6 V and ptat_b 0.06 mV above it
.subckt tsfe VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK
rpsrc VDD IPTAT_SRC 300k
rcsrc VDD ICTAT_SRC 300k
rpsnk IPTAT_SNK VSS 300k
rcsnk ICTAT_SNK VSS 300k

eptat_a ptat_a VSS VDD VSS 0.5
eptat_b ptat_b VSS VDD VSS 0.50005
ectat_b ctat_b VSS VDD VSS 0.5
epgate_p pgate_p VSS VDD VSS 0.6
epgate_c pgate_c VSS VDD VSS 0.6
ea1_bias a1_bias VSS VDD VSS 0.4
ea2_bias a2_bias VSS VDD VSS 0.4
vsu_gate VDD su_gate 0.05
rsu_gate su_gate VSS 1meg
.ends tsfe
