* Unit cell spread testbench

.param range_level = {full_scale_ua > 20 ? vdd : 0}

* supply and reference
VDD vdd 0 {vdd}
IREF 0 iref 5u
* start the input mirror near its bias to avoid a singular first step
.nodeset v(iref)=0.5 v(vg)=0.3 v(vc)=0.5
RREF iref 0 10meg
CREF iref 0 1p

* logic inputs through 1 kOhm, in operation
VRANGE range_drive 0 {range_level}
RRANGE range_drive range 1k
VFAST fast_drive 0 0
RFAST fast_drive fast 1k
VCALEN calen_drive 0 0
RCALEN calen_drive calen 1k

XBIAS vdd 0 iref range fast calen vg vc vbn bias

* 215 cells, each drain at 0.7 V through its own sense source
VDRAIN drain 0 0.7
VS1 drain d1 0
XC1 d1 vg vc 0 unit_cell
VS2 drain d2 0
XC2 d2 vg vc 0 unit_cell
VS3 drain d3 0
XC3 d3 vg vc 0 unit_cell
VS4 drain d4 0
XC4 d4 vg vc 0 unit_cell
VS5 drain d5 0
XC5 d5 vg vc 0 unit_cell
VS6 drain d6 0
XC6 d6 vg vc 0 unit_cell
VS7 drain d7 0
XC7 d7 vg vc 0 unit_cell
VS8 drain d8 0
XC8 d8 vg vc 0 unit_cell
VS9 drain d9 0
XC9 d9 vg vc 0 unit_cell
VS10 drain d10 0
XC10 d10 vg vc 0 unit_cell
VS11 drain d11 0
XC11 d11 vg vc 0 unit_cell
VS12 drain d12 0
XC12 d12 vg vc 0 unit_cell
VS13 drain d13 0
XC13 d13 vg vc 0 unit_cell
VS14 drain d14 0
XC14 d14 vg vc 0 unit_cell
VS15 drain d15 0
XC15 d15 vg vc 0 unit_cell
VS16 drain d16 0
XC16 d16 vg vc 0 unit_cell
VS17 drain d17 0
XC17 d17 vg vc 0 unit_cell
VS18 drain d18 0
XC18 d18 vg vc 0 unit_cell
VS19 drain d19 0
XC19 d19 vg vc 0 unit_cell
VS20 drain d20 0
XC20 d20 vg vc 0 unit_cell
VS21 drain d21 0
XC21 d21 vg vc 0 unit_cell
VS22 drain d22 0
XC22 d22 vg vc 0 unit_cell
VS23 drain d23 0
XC23 d23 vg vc 0 unit_cell
VS24 drain d24 0
XC24 d24 vg vc 0 unit_cell
VS25 drain d25 0
XC25 d25 vg vc 0 unit_cell
VS26 drain d26 0
XC26 d26 vg vc 0 unit_cell
VS27 drain d27 0
XC27 d27 vg vc 0 unit_cell
VS28 drain d28 0
XC28 d28 vg vc 0 unit_cell
VS29 drain d29 0
XC29 d29 vg vc 0 unit_cell
VS30 drain d30 0
XC30 d30 vg vc 0 unit_cell
VS31 drain d31 0
XC31 d31 vg vc 0 unit_cell
VS32 drain d32 0
XC32 d32 vg vc 0 unit_cell
VS33 drain d33 0
XC33 d33 vg vc 0 unit_cell
VS34 drain d34 0
XC34 d34 vg vc 0 unit_cell
VS35 drain d35 0
XC35 d35 vg vc 0 unit_cell
VS36 drain d36 0
XC36 d36 vg vc 0 unit_cell
VS37 drain d37 0
XC37 d37 vg vc 0 unit_cell
VS38 drain d38 0
XC38 d38 vg vc 0 unit_cell
VS39 drain d39 0
XC39 d39 vg vc 0 unit_cell
VS40 drain d40 0
XC40 d40 vg vc 0 unit_cell
VS41 drain d41 0
XC41 d41 vg vc 0 unit_cell
VS42 drain d42 0
XC42 d42 vg vc 0 unit_cell
VS43 drain d43 0
XC43 d43 vg vc 0 unit_cell
VS44 drain d44 0
XC44 d44 vg vc 0 unit_cell
VS45 drain d45 0
XC45 d45 vg vc 0 unit_cell
VS46 drain d46 0
XC46 d46 vg vc 0 unit_cell
VS47 drain d47 0
XC47 d47 vg vc 0 unit_cell
VS48 drain d48 0
XC48 d48 vg vc 0 unit_cell
VS49 drain d49 0
XC49 d49 vg vc 0 unit_cell
VS50 drain d50 0
XC50 d50 vg vc 0 unit_cell
VS51 drain d51 0
XC51 d51 vg vc 0 unit_cell
VS52 drain d52 0
XC52 d52 vg vc 0 unit_cell
VS53 drain d53 0
XC53 d53 vg vc 0 unit_cell
VS54 drain d54 0
XC54 d54 vg vc 0 unit_cell
VS55 drain d55 0
XC55 d55 vg vc 0 unit_cell
VS56 drain d56 0
XC56 d56 vg vc 0 unit_cell
VS57 drain d57 0
XC57 d57 vg vc 0 unit_cell
VS58 drain d58 0
XC58 d58 vg vc 0 unit_cell
VS59 drain d59 0
XC59 d59 vg vc 0 unit_cell
VS60 drain d60 0
XC60 d60 vg vc 0 unit_cell
VS61 drain d61 0
XC61 d61 vg vc 0 unit_cell
VS62 drain d62 0
XC62 d62 vg vc 0 unit_cell
VS63 drain d63 0
XC63 d63 vg vc 0 unit_cell
VS64 drain d64 0
XC64 d64 vg vc 0 unit_cell
VS65 drain d65 0
XC65 d65 vg vc 0 unit_cell
VS66 drain d66 0
XC66 d66 vg vc 0 unit_cell
VS67 drain d67 0
XC67 d67 vg vc 0 unit_cell
VS68 drain d68 0
XC68 d68 vg vc 0 unit_cell
VS69 drain d69 0
XC69 d69 vg vc 0 unit_cell
VS70 drain d70 0
XC70 d70 vg vc 0 unit_cell
VS71 drain d71 0
XC71 d71 vg vc 0 unit_cell
VS72 drain d72 0
XC72 d72 vg vc 0 unit_cell
VS73 drain d73 0
XC73 d73 vg vc 0 unit_cell
VS74 drain d74 0
XC74 d74 vg vc 0 unit_cell
VS75 drain d75 0
XC75 d75 vg vc 0 unit_cell
VS76 drain d76 0
XC76 d76 vg vc 0 unit_cell
VS77 drain d77 0
XC77 d77 vg vc 0 unit_cell
VS78 drain d78 0
XC78 d78 vg vc 0 unit_cell
VS79 drain d79 0
XC79 d79 vg vc 0 unit_cell
VS80 drain d80 0
XC80 d80 vg vc 0 unit_cell
VS81 drain d81 0
XC81 d81 vg vc 0 unit_cell
VS82 drain d82 0
XC82 d82 vg vc 0 unit_cell
VS83 drain d83 0
XC83 d83 vg vc 0 unit_cell
VS84 drain d84 0
XC84 d84 vg vc 0 unit_cell
VS85 drain d85 0
XC85 d85 vg vc 0 unit_cell
VS86 drain d86 0
XC86 d86 vg vc 0 unit_cell
VS87 drain d87 0
XC87 d87 vg vc 0 unit_cell
VS88 drain d88 0
XC88 d88 vg vc 0 unit_cell
VS89 drain d89 0
XC89 d89 vg vc 0 unit_cell
VS90 drain d90 0
XC90 d90 vg vc 0 unit_cell
VS91 drain d91 0
XC91 d91 vg vc 0 unit_cell
VS92 drain d92 0
XC92 d92 vg vc 0 unit_cell
VS93 drain d93 0
XC93 d93 vg vc 0 unit_cell
VS94 drain d94 0
XC94 d94 vg vc 0 unit_cell
VS95 drain d95 0
XC95 d95 vg vc 0 unit_cell
VS96 drain d96 0
XC96 d96 vg vc 0 unit_cell
VS97 drain d97 0
XC97 d97 vg vc 0 unit_cell
VS98 drain d98 0
XC98 d98 vg vc 0 unit_cell
VS99 drain d99 0
XC99 d99 vg vc 0 unit_cell
VS100 drain d100 0
XC100 d100 vg vc 0 unit_cell
VS101 drain d101 0
XC101 d101 vg vc 0 unit_cell
VS102 drain d102 0
XC102 d102 vg vc 0 unit_cell
VS103 drain d103 0
XC103 d103 vg vc 0 unit_cell
VS104 drain d104 0
XC104 d104 vg vc 0 unit_cell
VS105 drain d105 0
XC105 d105 vg vc 0 unit_cell
VS106 drain d106 0
XC106 d106 vg vc 0 unit_cell
VS107 drain d107 0
XC107 d107 vg vc 0 unit_cell
VS108 drain d108 0
XC108 d108 vg vc 0 unit_cell
VS109 drain d109 0
XC109 d109 vg vc 0 unit_cell
VS110 drain d110 0
XC110 d110 vg vc 0 unit_cell
VS111 drain d111 0
XC111 d111 vg vc 0 unit_cell
VS112 drain d112 0
XC112 d112 vg vc 0 unit_cell
VS113 drain d113 0
XC113 d113 vg vc 0 unit_cell
VS114 drain d114 0
XC114 d114 vg vc 0 unit_cell
VS115 drain d115 0
XC115 d115 vg vc 0 unit_cell
VS116 drain d116 0
XC116 d116 vg vc 0 unit_cell
VS117 drain d117 0
XC117 d117 vg vc 0 unit_cell
VS118 drain d118 0
XC118 d118 vg vc 0 unit_cell
VS119 drain d119 0
XC119 d119 vg vc 0 unit_cell
VS120 drain d120 0
XC120 d120 vg vc 0 unit_cell
VS121 drain d121 0
XC121 d121 vg vc 0 unit_cell
VS122 drain d122 0
XC122 d122 vg vc 0 unit_cell
VS123 drain d123 0
XC123 d123 vg vc 0 unit_cell
VS124 drain d124 0
XC124 d124 vg vc 0 unit_cell
VS125 drain d125 0
XC125 d125 vg vc 0 unit_cell
VS126 drain d126 0
XC126 d126 vg vc 0 unit_cell
VS127 drain d127 0
XC127 d127 vg vc 0 unit_cell
VS128 drain d128 0
XC128 d128 vg vc 0 unit_cell
VS129 drain d129 0
XC129 d129 vg vc 0 unit_cell
VS130 drain d130 0
XC130 d130 vg vc 0 unit_cell
VS131 drain d131 0
XC131 d131 vg vc 0 unit_cell
VS132 drain d132 0
XC132 d132 vg vc 0 unit_cell
VS133 drain d133 0
XC133 d133 vg vc 0 unit_cell
VS134 drain d134 0
XC134 d134 vg vc 0 unit_cell
VS135 drain d135 0
XC135 d135 vg vc 0 unit_cell
VS136 drain d136 0
XC136 d136 vg vc 0 unit_cell
VS137 drain d137 0
XC137 d137 vg vc 0 unit_cell
VS138 drain d138 0
XC138 d138 vg vc 0 unit_cell
VS139 drain d139 0
XC139 d139 vg vc 0 unit_cell
VS140 drain d140 0
XC140 d140 vg vc 0 unit_cell
VS141 drain d141 0
XC141 d141 vg vc 0 unit_cell
VS142 drain d142 0
XC142 d142 vg vc 0 unit_cell
VS143 drain d143 0
XC143 d143 vg vc 0 unit_cell
VS144 drain d144 0
XC144 d144 vg vc 0 unit_cell
VS145 drain d145 0
XC145 d145 vg vc 0 unit_cell
VS146 drain d146 0
XC146 d146 vg vc 0 unit_cell
VS147 drain d147 0
XC147 d147 vg vc 0 unit_cell
VS148 drain d148 0
XC148 d148 vg vc 0 unit_cell
VS149 drain d149 0
XC149 d149 vg vc 0 unit_cell
VS150 drain d150 0
XC150 d150 vg vc 0 unit_cell
VS151 drain d151 0
XC151 d151 vg vc 0 unit_cell
VS152 drain d152 0
XC152 d152 vg vc 0 unit_cell
VS153 drain d153 0
XC153 d153 vg vc 0 unit_cell
VS154 drain d154 0
XC154 d154 vg vc 0 unit_cell
VS155 drain d155 0
XC155 d155 vg vc 0 unit_cell
VS156 drain d156 0
XC156 d156 vg vc 0 unit_cell
VS157 drain d157 0
XC157 d157 vg vc 0 unit_cell
VS158 drain d158 0
XC158 d158 vg vc 0 unit_cell
VS159 drain d159 0
XC159 d159 vg vc 0 unit_cell
VS160 drain d160 0
XC160 d160 vg vc 0 unit_cell
VS161 drain d161 0
XC161 d161 vg vc 0 unit_cell
VS162 drain d162 0
XC162 d162 vg vc 0 unit_cell
VS163 drain d163 0
XC163 d163 vg vc 0 unit_cell
VS164 drain d164 0
XC164 d164 vg vc 0 unit_cell
VS165 drain d165 0
XC165 d165 vg vc 0 unit_cell
VS166 drain d166 0
XC166 d166 vg vc 0 unit_cell
VS167 drain d167 0
XC167 d167 vg vc 0 unit_cell
VS168 drain d168 0
XC168 d168 vg vc 0 unit_cell
VS169 drain d169 0
XC169 d169 vg vc 0 unit_cell
VS170 drain d170 0
XC170 d170 vg vc 0 unit_cell
VS171 drain d171 0
XC171 d171 vg vc 0 unit_cell
VS172 drain d172 0
XC172 d172 vg vc 0 unit_cell
VS173 drain d173 0
XC173 d173 vg vc 0 unit_cell
VS174 drain d174 0
XC174 d174 vg vc 0 unit_cell
VS175 drain d175 0
XC175 d175 vg vc 0 unit_cell
VS176 drain d176 0
XC176 d176 vg vc 0 unit_cell
VS177 drain d177 0
XC177 d177 vg vc 0 unit_cell
VS178 drain d178 0
XC178 d178 vg vc 0 unit_cell
VS179 drain d179 0
XC179 d179 vg vc 0 unit_cell
VS180 drain d180 0
XC180 d180 vg vc 0 unit_cell
VS181 drain d181 0
XC181 d181 vg vc 0 unit_cell
VS182 drain d182 0
XC182 d182 vg vc 0 unit_cell
VS183 drain d183 0
XC183 d183 vg vc 0 unit_cell
VS184 drain d184 0
XC184 d184 vg vc 0 unit_cell
VS185 drain d185 0
XC185 d185 vg vc 0 unit_cell
VS186 drain d186 0
XC186 d186 vg vc 0 unit_cell
VS187 drain d187 0
XC187 d187 vg vc 0 unit_cell
VS188 drain d188 0
XC188 d188 vg vc 0 unit_cell
VS189 drain d189 0
XC189 d189 vg vc 0 unit_cell
VS190 drain d190 0
XC190 d190 vg vc 0 unit_cell
VS191 drain d191 0
XC191 d191 vg vc 0 unit_cell
VS192 drain d192 0
XC192 d192 vg vc 0 unit_cell
VS193 drain d193 0
XC193 d193 vg vc 0 unit_cell
VS194 drain d194 0
XC194 d194 vg vc 0 unit_cell
VS195 drain d195 0
XC195 d195 vg vc 0 unit_cell
VS196 drain d196 0
XC196 d196 vg vc 0 unit_cell
VS197 drain d197 0
XC197 d197 vg vc 0 unit_cell
VS198 drain d198 0
XC198 d198 vg vc 0 unit_cell
VS199 drain d199 0
XC199 d199 vg vc 0 unit_cell
VS200 drain d200 0
XC200 d200 vg vc 0 unit_cell
VS201 drain d201 0
XC201 d201 vg vc 0 unit_cell
VS202 drain d202 0
XC202 d202 vg vc 0 unit_cell
VS203 drain d203 0
XC203 d203 vg vc 0 unit_cell
VS204 drain d204 0
XC204 d204 vg vc 0 unit_cell
VS205 drain d205 0
XC205 d205 vg vc 0 unit_cell
VS206 drain d206 0
XC206 d206 vg vc 0 unit_cell
VS207 drain d207 0
XC207 d207 vg vc 0 unit_cell
VS208 drain d208 0
XC208 d208 vg vc 0 unit_cell
VS209 drain d209 0
XC209 d209 vg vc 0 unit_cell
VS210 drain d210 0
XC210 d210 vg vc 0 unit_cell
VS211 drain d211 0
XC211 d211 vg vc 0 unit_cell
VS212 drain d212 0
XC212 d212 vg vc 0 unit_cell
VS213 drain d213 0
XC213 d213 vg vc 0 unit_cell
VS214 drain d214 0
XC214 d214 vg vc 0 unit_cell
VS215 drain d215 0
XC215 d215 vg vc 0 unit_cell

* comparator tail load
XTAIL tail_drain vbn 0 0 sg13_lv_nmos w=2u l=1u
VTAIL tail_drain 0 0.3

.control
set num_threads=1
op

* take the mean cell current
let total = 0
let k = 1
while k <= 215
  let total = total + i(vs$&k)*1e9
  let k = k + 1
end
let mean = total/215

* take the relative spread about it
let square = 0
let k = 1
while k <= 215
  let square = square + (i(vs$&k)*1e9 - mean)^2
  let k = k + 1
end
let spread = 100*sqrt(square/214)/mean
echo cell_current_na = $&mean
echo spread_pct = $&spread
.endc

.end
