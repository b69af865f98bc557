* odenic top cell

.subckt odenic PAD REF EN VDD VSS
xinbias PAD X REF REFF VSS odenic_inbias
xpd EN EN_H ENB_H VBT VBP VDD VSS odenic_pd
xbias EN_H ENB_H REFF VBT VBN VBP VDD VSS odenic_bias
xcore X REFF EN_H VBT VBN VBP VDD VSS odenic_core
.ends odenic
