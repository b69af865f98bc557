* odenic top cell

.subckt odenic PAD EN VDD VSS
xinbias PAD X VSS odenic_inbias
xpd EN EN_H ENB_H VBN VBP VDD VSS odenic_pd
xbias EN_H ENB_H VBN VBP VDD VSS odenic_bias
xcore X EN_H ENB_H VBN VBP VDD VSS odenic_core
.ends odenic
