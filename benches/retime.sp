retiming of eight slicer outputs into data[7:0] and edge[7:0] at 250 MHz
.param period=2n step=250p edge=60p start=2n

* supplies, one a block
vretime vretime 0 {vdd}
vdemux vdemux 0 {vdd}
vdivide vdivide 0 {vdd}

* ring phases after their cml2cmos
vck0 sck0 0 pulse(0 {vdd} {start - edge/2 + 0*step} {edge} {edge} {period/2 - edge} {period})
vck1 sck1 0 pulse(0 {vdd} {start - edge/2 + 1*step} {edge} {edge} {period/2 - edge} {period})
vck2 sck2 0 pulse(0 {vdd} {start - edge/2 + 2*step} {edge} {edge} {period/2 - edge} {period})
vck3 sck3 0 pulse(0 {vdd} {start - edge/2 + 3*step} {edge} {edge} {period/2 - edge} {period})
vck4 sck4 0 pulse(0 {vdd} {start - edge/2 + 4*step} {edge} {edge} {period/2 - edge} {period})
vck5 sck5 0 pulse(0 {vdd} {start - edge/2 + 5*step} {edge} {edge} {period/2 - edge} {period})
vck6 sck6 0 pulse(0 {vdd} {start - edge/2 + 6*step} {edge} {edge} {period/2 - edge} {period})
vck7 sck7 0 pulse(0 {vdd} {start - edge/2 + 7*step} {edge} {edge} {period/2 - edge} {period})
rck0 sck0 ck0 50
rck1 sck1 ck1 50
rck2 sck2 ck2 50
rck3 sck3 ck3 50
rck4 sck4 ck4 50
rck5 sck5 ck5 50
rck6 sck6 ck6 50
rck7 sck7 ck7 50

* slicer clock input and wire on every phase
cck0 ck0 0 45f
cck1 ck1 0 45f
cck2 ck2 0 45f
cck3 ck3 0 45f
cck4 ck4 0 45f
cck5 ck5 0 45f
cck6 ck6 0 45f
cck7 ck7 0 45f

* slicer outputs
* each decision lands at its clock edge plus 100 or 300 ps, alternating, so one run
* holds the fastest change after every edge and the slowest before the next
vsd0 sd0 0 pwl(
+ 0p 0 8070p 0 8130p {vdd} 10270p {vdd} 10330p 0 12070p 0 12130p {vdd} 16070p {vdd} 16130p 0
+ 20070p 0 20130p {vdd} 26270p {vdd} 26330p 0 28070p 0 28130p {vdd} 30270p {vdd} 30330p 0
+ 32070p 0 32130p {vdd} 34270p {vdd} 34330p 0 38270p 0 38330p {vdd} 48070p {vdd} 48130p 0
+ 50270p 0 50330p {vdd} 52070p {vdd} 52130p 0 60070p 0 60130p {vdd} 66270p {vdd} 66330p 0
+ 72070p 0 72130p {vdd} 74270p {vdd} 74330p 0 78270p 0 78330p {vdd} 80070p {vdd} 80130p 0
+ 84070p 0 84130p {vdd} 88070p {vdd} 88130p 0 90270p 0 90330p {vdd} 94270p {vdd} 94330p 0
+ 96070p 0 96130p {vdd} 98270p {vdd} 98330p 0 100070p 0 100130p {vdd} 104070p {vdd} 104130p 0
+ 106270p 0 106330p {vdd} 114270p {vdd} 114330p 0 116070p 0 116130p {vdd} 120070p {vdd} 120130p 0
+ 126270p 0 126330p {vdd} 130270p {vdd} 130330p 0 132070p 0 132130p {vdd} 134270p {vdd} 134330p 0
+ 138270p 0 138330p {vdd} 140070p {vdd} 140130p 0 142270p 0 142330p {vdd} 148070p {vdd} 148130p 0
+ 150270p 0 150330p {vdd} 156070p {vdd} 156130p 0 160070p 0 160130p {vdd} 164070p {vdd} 164130p 0
+ 168070p 0 168130p {vdd} 170270p {vdd} 170330p 0 172070p 0 172130p {vdd} 174270p {vdd} 174330p 0
+ 176070p 0 176130p {vdd} 178270p {vdd} 178330p 0 180070p 0 180130p {vdd} 194270p {vdd} 194330p 0
+ 206270p 0 206330p {vdd} 208070p {vdd} 208130p 0 218270p 0 218330p {vdd} 222270p {vdd} 222330p 0
+ 230270p 0 230330p {vdd} 232070p {vdd} 232130p 0 234270p 0 234330p {vdd} 236070p {vdd} 236130p 0
+ 242270p 0 242330p {vdd} 250270p {vdd} 250330p 0 254270p 0 254330p {vdd} 256070p {vdd} 256130p 0
+ 262270p 0 262330p {vdd} 264070p {vdd} 264130p 0 266270p 0 266330p {vdd} 270270p {vdd} 270330p 0
+ 274270p 0 274330p {vdd} 280070p {vdd} 280130p 0 282270p 0 282330p {vdd})
vse0 se0 0 pwl(
+ 0p 0 4520p 0 4580p {vdd} 10320p {vdd} 10380p 0 12520p 0 12580p {vdd} 14320p {vdd} 14380p 0
+ 20520p 0 20580p {vdd} 24520p {vdd} 24580p 0 28520p 0 28580p {vdd} 30320p {vdd} 30380p 0
+ 36520p 0 36580p {vdd} 38320p {vdd} 38380p 0 50320p 0 50380p {vdd} 52520p {vdd} 52580p 0
+ 56520p 0 56580p {vdd} 58320p {vdd} 58380p 0 62320p 0 62380p {vdd} 66320p {vdd} 66380p 0
+ 68520p 0 68580p {vdd} 70320p {vdd} 70380p 0 74320p 0 74380p {vdd} 82320p {vdd} 82380p 0
+ 84520p 0 84580p {vdd} 90320p {vdd} 90380p 0 98320p 0 98380p {vdd} 112520p {vdd} 112580p 0
+ 118320p 0 118380p {vdd} 124520p {vdd} 124580p 0 126320p 0 126380p {vdd} 130320p {vdd} 130380p 0
+ 136520p 0 136580p {vdd} 138320p {vdd} 138380p 0 140520p 0 140580p {vdd} 142320p {vdd} 142380p 0
+ 146320p 0 146380p {vdd} 148520p {vdd} 148580p 0 150320p 0 150380p {vdd} 160520p {vdd} 160580p 0
+ 162320p 0 162380p {vdd} 164520p {vdd} 164580p 0 166320p 0 166380p {vdd} 168520p {vdd} 168580p 0
+ 170320p 0 170380p {vdd} 172520p {vdd} 172580p 0 180520p 0 180580p {vdd} 182320p {vdd} 182380p 0
+ 184520p 0 184580p {vdd} 188520p {vdd} 188580p 0 190320p 0 190380p {vdd} 198320p {vdd} 198380p 0
+ 202320p 0 202380p {vdd} 208520p {vdd} 208580p 0 212520p 0 212580p {vdd} 214320p {vdd} 214380p 0
+ 216520p 0 216580p {vdd} 218320p {vdd} 218380p 0 220520p 0 220580p {vdd} 224520p {vdd} 224580p 0
+ 228520p 0 228580p {vdd} 232520p {vdd} 232580p 0 242320p 0 242380p {vdd} 246320p {vdd} 246380p 0
+ 248520p 0 248580p {vdd} 252520p {vdd} 252580p 0 254320p 0 254380p {vdd} 256520p {vdd} 256580p 0
+ 258320p 0 258380p {vdd} 264520p {vdd} 264580p 0 266320p 0 266380p {vdd} 268520p {vdd} 268580p 0
+ 274320p 0 274380p {vdd} 278320p {vdd} 278380p 0 282320p 0 282380p {vdd})
vsd1 sd1 0 pwl(
+ 0p 0 8570p 0 8630p {vdd} 10770p {vdd} 10830p 0 14770p 0 14830p {vdd} 16570p {vdd} 16630p 0
+ 20570p 0 20630p {vdd} 24570p {vdd} 24630p 0 26770p 0 26830p {vdd} 30770p {vdd} 30830p 0
+ 32570p 0 32630p {vdd} 34770p {vdd} 34830p 0 36570p 0 36630p {vdd} 40570p {vdd} 40630p 0
+ 42770p 0 42830p {vdd} 50770p {vdd} 50830p 0 52570p 0 52630p {vdd} 56570p {vdd} 56630p 0
+ 62770p 0 62830p {vdd} 66770p {vdd} 66830p 0 68570p 0 68630p {vdd} 70770p {vdd} 70830p 0
+ 74770p 0 74830p {vdd} 76570p {vdd} 76630p 0 78770p 0 78830p {vdd} 84570p {vdd} 84630p 0
+ 86770p 0 86830p {vdd} 92570p {vdd} 92630p 0 96570p 0 96630p {vdd} 100570p {vdd} 100630p 0
+ 104570p 0 104630p {vdd} 106770p {vdd} 106830p 0 108570p 0 108630p {vdd} 110770p {vdd} 110830p 0
+ 112570p 0 112630p {vdd} 114770p {vdd} 114830p 0 116570p 0 116630p {vdd} 130770p {vdd} 130830p 0
+ 142770p 0 142830p {vdd} 144570p {vdd} 144630p 0 154770p 0 154830p {vdd} 158770p {vdd} 158830p 0
+ 166770p 0 166830p {vdd} 168570p {vdd} 168630p 0 170770p 0 170830p {vdd} 172570p {vdd} 172630p 0
+ 178770p 0 178830p {vdd} 186770p {vdd} 186830p 0 190770p 0 190830p {vdd} 192570p {vdd} 192630p 0
+ 198770p 0 198830p {vdd} 200570p {vdd} 200630p 0 202770p 0 202830p {vdd} 206770p {vdd} 206830p 0
+ 210770p 0 210830p {vdd} 216570p {vdd} 216630p 0 218770p 0 218830p {vdd} 220570p {vdd} 220630p 0
+ 222770p 0 222830p {vdd} 224570p {vdd} 224630p 0 228570p 0 228630p {vdd} 238770p {vdd} 238830p 0
+ 240570p 0 240630p {vdd} 242770p {vdd} 242830p 0 250770p 0 250830p {vdd} 256570p {vdd} 256630p 0
+ 262770p 0 262830p {vdd} 264570p {vdd} 264630p 0 268570p 0 268630p {vdd} 270770p {vdd} 270830p 0
+ 274770p 0 274830p {vdd} 278770p {vdd} 278830p 0 280570p 0 280630p {vdd})
vse1 se1 0 pwl(
+ 0p 0 5020p 0 5080p {vdd} 6820p {vdd} 6880p 0 10820p 0 10880p {vdd} 18820p {vdd} 18880p 0
+ 21020p 0 21080p {vdd} 26820p {vdd} 26880p 0 34820p 0 34880p {vdd} 49020p {vdd} 49080p 0
+ 54820p 0 54880p {vdd} 61020p {vdd} 61080p 0 62820p 0 62880p {vdd} 66820p {vdd} 66880p 0
+ 73020p 0 73080p {vdd} 74820p {vdd} 74880p 0 77020p 0 77080p {vdd} 78820p {vdd} 78880p 0
+ 82820p 0 82880p {vdd} 85020p {vdd} 85080p 0 86820p 0 86880p {vdd} 97020p {vdd} 97080p 0
+ 98820p 0 98880p {vdd} 101020p {vdd} 101080p 0 102820p 0 102880p {vdd} 105020p {vdd} 105080p 0
+ 106820p 0 106880p {vdd} 109020p {vdd} 109080p 0 117020p 0 117080p {vdd} 118820p {vdd} 118880p 0
+ 121020p 0 121080p {vdd} 125020p {vdd} 125080p 0 126820p 0 126880p {vdd} 134820p {vdd} 134880p 0
+ 138820p 0 138880p {vdd} 145020p {vdd} 145080p 0 149020p 0 149080p {vdd} 150820p {vdd} 150880p 0
+ 153020p 0 153080p {vdd} 154820p {vdd} 154880p 0 157020p 0 157080p {vdd} 161020p {vdd} 161080p 0
+ 165020p 0 165080p {vdd} 169020p {vdd} 169080p 0 178820p 0 178880p {vdd} 182820p {vdd} 182880p 0
+ 185020p 0 185080p {vdd} 189020p {vdd} 189080p 0 190820p 0 190880p {vdd} 193020p {vdd} 193080p 0
+ 194820p 0 194880p {vdd} 201020p {vdd} 201080p 0 202820p 0 202880p {vdd} 205020p {vdd} 205080p 0
+ 210820p 0 210880p {vdd} 214820p {vdd} 214880p 0 218820p 0 218880p {vdd} 221020p {vdd} 221080p 0
+ 226820p 0 226880p {vdd} 229020p {vdd} 229080p 0 241020p 0 241080p {vdd} 242820p {vdd} 242880p 0
+ 246820p 0 246880p {vdd} 249020p {vdd} 249080p 0 253020p 0 253080p {vdd} 257020p {vdd} 257080p 0
+ 258820p 0 258880p {vdd} 261020p {vdd} 261080p 0 265020p 0 265080p {vdd} 273020p {vdd} 273080p 0
+ 274820p 0 274880p {vdd} 281020p {vdd} 281080p 0)
vsd2 sd2 0 pwl(
+ 0p 0 5070p 0 5130p {vdd} 7270p {vdd} 7330p 0 11270p 0 11330p {vdd} 13070p {vdd} 13130p 0
+ 15270p 0 15330p {vdd} 21070p {vdd} 21130p 0 23270p 0 23330p {vdd} 29070p {vdd} 29130p 0
+ 33070p 0 33130p {vdd} 37070p {vdd} 37130p 0 41070p 0 41130p {vdd} 43270p {vdd} 43330p 0
+ 45070p 0 45130p {vdd} 47270p {vdd} 47330p 0 49070p 0 49130p {vdd} 51270p {vdd} 51330p 0
+ 53070p 0 53130p {vdd} 67270p {vdd} 67330p 0 79270p 0 79330p {vdd} 81070p {vdd} 81130p 0
+ 91270p 0 91330p {vdd} 95270p {vdd} 95330p 0 103270p 0 103330p {vdd} 105070p {vdd} 105130p 0
+ 107270p 0 107330p {vdd} 109070p {vdd} 109130p 0 115270p 0 115330p {vdd} 123270p {vdd} 123330p 0
+ 127270p 0 127330p {vdd} 129070p {vdd} 129130p 0 135270p 0 135330p {vdd} 137070p {vdd} 137130p 0
+ 139270p 0 139330p {vdd} 143270p {vdd} 143330p 0 147270p 0 147330p {vdd} 153070p {vdd} 153130p 0
+ 155270p 0 155330p {vdd} 157070p {vdd} 157130p 0 159270p 0 159330p {vdd} 161070p {vdd} 161130p 0
+ 165070p 0 165130p {vdd} 175270p {vdd} 175330p 0 177070p 0 177130p {vdd} 179270p {vdd} 179330p 0
+ 187270p 0 187330p {vdd} 193070p {vdd} 193130p 0 199270p 0 199330p {vdd} 201070p {vdd} 201130p 0
+ 205070p 0 205130p {vdd} 207270p {vdd} 207330p 0 211270p 0 211330p {vdd} 215270p {vdd} 215330p 0
+ 217070p 0 217130p {vdd} 221070p {vdd} 221130p 0 223270p 0 223330p {vdd} 225070p {vdd} 225130p 0
+ 227270p 0 227330p {vdd} 231270p {vdd} 231330p 0 233070p 0 233130p {vdd} 241070p {vdd} 241130p 0
+ 243270p 0 243330p {vdd} 247270p {vdd} 247330p 0 253070p 0 253130p {vdd} 257070p {vdd} 257130p 0
+ 259270p 0 259330p {vdd} 261070p {vdd} 261130p 0 265070p 0 265130p {vdd} 267270p {vdd} 267330p 0
+ 269070p 0 269130p {vdd} 275270p {vdd} 275330p 0 277070p 0 277130p {vdd} 283270p {vdd} 283330p 0)
vse2 se2 0 pwl(
+ 0p 0 9520p 0 9580p {vdd} 11320p {vdd} 11380p 0 13520p 0 13580p {vdd} 15320p {vdd} 15380p 0
+ 19320p 0 19380p {vdd} 21520p {vdd} 21580p 0 23320p 0 23380p {vdd} 33520p {vdd} 33580p 0
+ 35320p 0 35380p {vdd} 37520p {vdd} 37580p 0 39320p 0 39380p {vdd} 41520p {vdd} 41580p 0
+ 43320p 0 43380p {vdd} 45520p {vdd} 45580p 0 53520p 0 53580p {vdd} 55320p {vdd} 55380p 0
+ 57520p 0 57580p {vdd} 61520p {vdd} 61580p 0 63320p 0 63380p {vdd} 71320p {vdd} 71380p 0
+ 75320p 0 75380p {vdd} 81520p {vdd} 81580p 0 85520p 0 85580p {vdd} 87320p {vdd} 87380p 0
+ 89520p 0 89580p {vdd} 91320p {vdd} 91380p 0 93520p 0 93580p {vdd} 97520p {vdd} 97580p 0
+ 101520p 0 101580p {vdd} 105520p {vdd} 105580p 0 115320p 0 115380p {vdd} 119320p {vdd} 119380p 0
+ 121520p 0 121580p {vdd} 125520p {vdd} 125580p 0 127320p 0 127380p {vdd} 129520p {vdd} 129580p 0
+ 131320p 0 131380p {vdd} 137520p {vdd} 137580p 0 139320p 0 139380p {vdd} 141520p {vdd} 141580p 0
+ 147320p 0 147380p {vdd} 151320p {vdd} 151380p 0 155320p 0 155380p {vdd} 157520p {vdd} 157580p 0
+ 163320p 0 163380p {vdd} 165520p {vdd} 165580p 0 177520p 0 177580p {vdd} 179320p {vdd} 179380p 0
+ 183320p 0 183380p {vdd} 185520p {vdd} 185580p 0 189520p 0 189580p {vdd} 193520p {vdd} 193580p 0
+ 195320p 0 195380p {vdd} 197520p {vdd} 197580p 0 201520p 0 201580p {vdd} 209520p {vdd} 209580p 0
+ 211320p 0 211380p {vdd} 217520p {vdd} 217580p 0 225520p 0 225580p {vdd} 239320p {vdd} 239380p 0
+ 245520p 0 245580p {vdd} 251320p {vdd} 251380p 0 253520p 0 253580p {vdd} 257520p {vdd} 257580p 0
+ 263320p 0 263380p {vdd} 265520p {vdd} 265580p 0 267320p 0 267380p {vdd} 269520p {vdd} 269580p 0
+ 273520p 0 273580p {vdd} 275320p {vdd} 275380p 0 277520p 0 277580p {vdd})
vsd3 sd3 0 pwl(
+ 0p 0 15770p 0 15830p {vdd} 17570p {vdd} 17630p 0 27770p 0 27830p {vdd} 31770p {vdd} 31830p 0
+ 39770p 0 39830p {vdd} 41570p {vdd} 41630p 0 43770p 0 43830p {vdd} 45570p {vdd} 45630p 0
+ 51770p 0 51830p {vdd} 59770p {vdd} 59830p 0 63770p 0 63830p {vdd} 65570p {vdd} 65630p 0
+ 71770p 0 71830p {vdd} 73570p {vdd} 73630p 0 75770p 0 75830p {vdd} 79770p {vdd} 79830p 0
+ 83770p 0 83830p {vdd} 89570p {vdd} 89630p 0 91770p 0 91830p {vdd} 93570p {vdd} 93630p 0
+ 95770p 0 95830p {vdd} 97570p {vdd} 97630p 0 101570p 0 101630p {vdd} 111770p {vdd} 111830p 0
+ 113570p 0 113630p {vdd} 115770p {vdd} 115830p 0 123770p 0 123830p {vdd} 129570p {vdd} 129630p 0
+ 135770p 0 135830p {vdd} 137570p {vdd} 137630p 0 141570p 0 141630p {vdd} 143770p {vdd} 143830p 0
+ 147770p 0 147830p {vdd} 151770p {vdd} 151830p 0 153570p 0 153630p {vdd} 157570p {vdd} 157630p 0
+ 159770p 0 159830p {vdd} 161570p {vdd} 161630p 0 163770p 0 163830p {vdd} 167770p {vdd} 167830p 0
+ 169570p 0 169630p {vdd} 177570p {vdd} 177630p 0 179770p 0 179830p {vdd} 183770p {vdd} 183830p 0
+ 189570p 0 189630p {vdd} 193570p {vdd} 193630p 0 195770p 0 195830p {vdd} 197570p {vdd} 197630p 0
+ 201570p 0 201630p {vdd} 203770p {vdd} 203830p 0 205570p 0 205630p {vdd} 211770p {vdd} 211830p 0
+ 213570p 0 213630p {vdd} 219770p {vdd} 219830p 0 223770p 0 223830p {vdd} 227770p {vdd} 227830p 0
+ 231770p 0 231830p {vdd} 233570p {vdd} 233630p 0 235770p 0 235830p {vdd} 237570p {vdd} 237630p 0
+ 239770p 0 239830p {vdd} 241570p {vdd} 241630p 0 243770p 0 243830p {vdd} 257570p {vdd} 257630p 0
+ 269570p 0 269630p {vdd} 271770p {vdd} 271830p 0 281570p 0 281630p {vdd})
vse3 se3 0 pwl(
+ 0p {vdd} 7820p {vdd} 7880p 0 11820p 0 11880p {vdd} 18020p {vdd} 18080p 0 22020p 0 22080p {vdd}
+ 23820p {vdd} 23880p 0 26020p 0 26080p {vdd} 27820p {vdd} 27880p 0 30020p 0 30080p {vdd}
+ 34020p {vdd} 34080p 0 38020p 0 38080p {vdd} 42020p {vdd} 42080p 0 51820p 0 51880p {vdd}
+ 55820p {vdd} 55880p 0 58020p 0 58080p {vdd} 62020p {vdd} 62080p 0 63820p 0 63880p {vdd}
+ 66020p {vdd} 66080p 0 67820p 0 67880p {vdd} 74020p {vdd} 74080p 0 75820p 0 75880p {vdd}
+ 78020p {vdd} 78080p 0 83820p 0 83880p {vdd} 87820p {vdd} 87880p 0 91820p 0 91880p {vdd}
+ 94020p {vdd} 94080p 0 99820p 0 99880p {vdd} 102020p {vdd} 102080p 0 114020p 0 114080p {vdd}
+ 115820p {vdd} 115880p 0 119820p 0 119880p {vdd} 122020p {vdd} 122080p 0 126020p 0 126080p {vdd}
+ 130020p {vdd} 130080p 0 131820p 0 131880p {vdd} 134020p {vdd} 134080p 0 138020p 0 138080p {vdd}
+ 146020p {vdd} 146080p 0 147820p 0 147880p {vdd} 154020p {vdd} 154080p 0 162020p 0 162080p {vdd}
+ 175820p {vdd} 175880p 0 182020p 0 182080p {vdd} 187820p {vdd} 187880p 0 190020p 0 190080p {vdd}
+ 194020p {vdd} 194080p 0 199820p 0 199880p {vdd} 202020p {vdd} 202080p 0 203820p 0 203880p {vdd}
+ 206020p {vdd} 206080p 0 210020p 0 210080p {vdd} 211820p {vdd} 211880p 0 214020p 0 214080p {vdd}
+ 223820p {vdd} 223880p 0 226020p 0 226080p {vdd} 227820p {vdd} 227880p 0 230020p 0 230080p {vdd}
+ 231820p {vdd} 231880p 0 234020p 0 234080p {vdd} 235820p {vdd} 235880p 0 243820p 0 243880p {vdd}
+ 246020p {vdd} 246080p 0 247820p 0 247880p {vdd} 251820p {vdd} 251880p 0 254020p 0 254080p {vdd}
+ 262020p {vdd} 262080p 0 266020p 0 266080p {vdd} 271820p {vdd} 271880p 0 275820p 0 275880p {vdd}
+ 278020p {vdd} 278080p 0 279820p 0 279880p {vdd} 282020p {vdd} 282080p 0 283820p 0 283880p {vdd})
rsd0 sd0 d0 50
rse0 se0 e0 50
rsd1 sd1 d1 50
rse1 se1 e1 50
rsd2 sd2 d2 50
rse2 se2 e2 50
rsd3 sd3 d3 50
rse3 se3 e3 50

* blocks
xretime d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ rd0 rd1 rd2 rd3 re0 re1 re2 re3 clk500 clkdiv vretime 0 retime
xdata rd0 rd1 rd2 rd3 clk500 clk250
+ data0 data1 data2 data3 data4 data5 data6 data7 vdemux 0 demux4to8
xedge re0 re1 re2 re3 clk500 clk250
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 vdemux 0 demux4to8
xdiv250 clkdiv clk250 vdivide 0 div2
xdiv125 clk250 clk125 vdivide 0 div2

* wire estimates
cwd0 d0 0 10f
cwe0 e0 0 10f
cwd1 d1 0 10f
cwe1 e1 0 10f
cwd2 d2 0 10f
cwe2 e2 0 10f
cwd3 d3 0 10f
cwe3 e3 0 10f
cwrd0 rd0 0 10f
cwre0 re0 0 10f
cwrd1 rd1 0 10f
cwre1 re1 0 10f
cwrd2 rd2 0 10f
cwre2 re2 0 10f
cwrd3 rd3 0 10f
cwre3 re3 0 10f
cwclk500 clk500 0 20f
cwclkdiv clkdiv 0 10f
cwclk250 clk250 0 30f
cwclk125 clk125 0 30f

* logic inputs and wire on the outputs
cdata0 data0 0 10f
cdata1 data1 0 10f
cdata2 data2 0 10f
cdata3 data3 0 10f
cdata4 data4 0 10f
cdata5 data5 0 10f
cdata6 data6 0 10f
cdata7 data7 0 10f
cedge0 edge0 0 10f
cedge1 edge1 0 10f
cedge2 edge2 0 10f
cedge3 edge3 0 10f
cedge4 edge4 0 10f
cedge5 edge5 0 10f
cedge6 edge6 0 10f
cedge7 edge7 0 10f

.control
set num_threads=1
tran 100p 282n

* currents over 32 periods of clk125
meas tran retime_supply avg i(vretime) from=22n to=278n
meas tran demux_supply avg i(vdemux) from=22n to=278n
meas tran divide_supply avg i(vdivide) from=22n to=278n
let retime_ua = -retime_supply*1e6
let demux_ua = -demux_supply*1e6/2
let divide_ua = -divide_supply*1e6
echo "retime_current_ua = $&retime_ua"
echo "demux4to8_current_ua = $&demux_ua"
echo "dividers_current_ua = $&divide_ua"

set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata retime.txt v(ck0) v(xretime.early) v(xretime.late) v(clk500) v(clkdiv) v(clk250) v(clk125)
+ v(d0) v(e0) v(d1) v(e1) v(d2) v(e2) v(d3) v(e3)
+ v(xretime.hd0) v(xretime.he0) v(xretime.hd1) v(xretime.he1)
+ v(rd0) v(re0) v(rd1) v(re1) v(rd2) v(re2) v(rd3) v(re3)
+ v(xdata.held0) v(xdata.held1) v(xdata.held2) v(xdata.held3)
+ v(xedge.held0) v(xedge.held1) v(xedge.held2) v(xedge.held3)
+ v(xdiv250.next) v(xdiv125.next)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
+ v(edge0) v(edge1) v(edge2) v(edge3) v(edge4) v(edge5) v(edge6) v(edge7)
.endc
.end
