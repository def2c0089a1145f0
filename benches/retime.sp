retiming of eight slicer outputs into data[7:0] and edge[7:0] at 250 MHz
.param period=2n step=250p edge=60p start=2n

* supplies, one a block
vretime vretime 0 {vdd}
vdemux vdemux 0 {vdd}
vdivide vdivide 0 {vdd}

* ring phases after their cml2cmos, and the reference's
vck0 sck0 0 pulse(0 {vdd} {start - edge/2 + 0*step} {edge} {edge} {period/2 - edge} {period})
vck1 sck1 0 pulse(0 {vdd} {start - edge/2 + 1*step} {edge} {edge} {period/2 - edge} {period})
vck2 sck2 0 pulse(0 {vdd} {start - edge/2 + 2*step} {edge} {edge} {period/2 - edge} {period})
vck3 sck3 0 pulse(0 {vdd} {start - edge/2 + 3*step} {edge} {edge} {period/2 - edge} {period})
vck4 sck4 0 pulse(0 {vdd} {start - edge/2 + 4*step} {edge} {edge} {period/2 - edge} {period})
vck5 sck5 0 pulse(0 {vdd} {start - edge/2 + 5*step} {edge} {edge} {period/2 - edge} {period})
vck6 sck6 0 pulse(0 {vdd} {start - edge/2 + 6*step} {edge} {edge} {period/2 - edge} {period})
vck7 sck7 0 pulse(0 {vdd} {start - edge/2 + 7*step} {edge} {edge} {period/2 - edge} {period})
vckref sckref 0 pulse(0 {vdd} {start - edge/2 + 0.4n} {edge} {edge} {period/2 - edge} {period})
rck0 sck0 ck0 50
rck1 sck1 ck1 50
rck2 sck2 ck2 50
rck3 sck3 ck3 50
rck4 sck4 ck4 50
rck5 sck5 ck5 50
rck6 sck6 ck6 50
rck7 sck7 ck7 50
rckref sckref ckref 50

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
* each decision lands at its clock edge plus 100 or 400 ps, alternating, so one run holds the
* fastest change after every edge and the slowest before the next. the sources are written by
* python3 -m surotor.retiming benches/retime.sp 141.
vsd0 sd0 0 pwl(
+ 0p 0 8070p 0 8130p {vdd} 10370p {vdd} 10430p 0 12070p 0 12130p {vdd} 16070p {vdd}
+ 16130p 0 20070p 0 20130p {vdd} 26370p {vdd} 26430p 0 28070p 0 28130p {vdd} 30370p {vdd}
+ 30430p 0 32070p 0 32130p {vdd} 34370p {vdd} 34430p 0 38370p 0 38430p {vdd} 48070p {vdd}
+ 48130p 0 50370p 0 50430p {vdd} 52070p {vdd} 52130p 0 60070p 0 60130p {vdd} 66370p {vdd}
+ 66430p 0 72070p 0 72130p {vdd} 74370p {vdd} 74430p 0 78370p 0 78430p {vdd} 80070p {vdd}
+ 80130p 0 84070p 0 84130p {vdd} 88070p {vdd} 88130p 0 90370p 0 90430p {vdd} 94370p {vdd}
+ 94430p 0 96070p 0 96130p {vdd} 98370p {vdd} 98430p 0 100070p 0 100130p {vdd} 104070p {vdd}
+ 104130p 0 106370p 0 106430p {vdd} 114370p {vdd} 114430p 0 116070p 0 116130p {vdd} 120070p {vdd}
+ 120130p 0 126370p 0 126430p {vdd} 130370p {vdd} 130430p 0 132070p 0 132130p {vdd} 134370p {vdd}
+ 134430p 0 138370p 0 138430p {vdd} 140070p {vdd} 140130p 0 142370p 0 142430p {vdd} 148070p {vdd}
+ 148130p 0 150370p 0 150430p {vdd} 156070p {vdd} 156130p 0 160070p 0 160130p {vdd} 164070p {vdd}
+ 164130p 0 168070p 0 168130p {vdd} 170370p {vdd} 170430p 0 172070p 0 172130p {vdd} 174370p {vdd}
+ 174430p 0 176070p 0 176130p {vdd} 178370p {vdd} 178430p 0 180070p 0 180130p {vdd} 194370p {vdd}
+ 194430p 0 206370p 0 206430p {vdd} 208070p {vdd} 208130p 0 218370p 0 218430p {vdd} 222370p {vdd}
+ 222430p 0 230370p 0 230430p {vdd} 232070p {vdd} 232130p 0 234370p 0 234430p {vdd} 236070p {vdd}
+ 236130p 0 242370p 0 242430p {vdd} 250370p {vdd} 250430p 0 254370p 0 254430p {vdd} 256070p {vdd}
+ 256130p 0 262370p 0 262430p {vdd} 264070p {vdd} 264130p 0 266370p 0 266430p {vdd} 270370p {vdd}
+ 270430p 0 274370p 0 274430p {vdd} 280070p {vdd} 280130p 0 282370p 0 282430p {vdd})
vse0 se0 0 pwl(
+ 0p 0 4620p 0 4680p {vdd} 10320p {vdd} 10380p 0 12620p 0 12680p {vdd} 14320p {vdd}
+ 14380p 0 20620p 0 20680p {vdd} 24620p {vdd} 24680p 0 28620p 0 28680p {vdd} 30320p {vdd}
+ 30380p 0 36620p 0 36680p {vdd} 38320p {vdd} 38380p 0 50320p 0 50380p {vdd} 52620p {vdd}
+ 52680p 0 56620p 0 56680p {vdd} 58320p {vdd} 58380p 0 62320p 0 62380p {vdd} 66320p {vdd}
+ 66380p 0 68620p 0 68680p {vdd} 70320p {vdd} 70380p 0 74320p 0 74380p {vdd} 82320p {vdd}
+ 82380p 0 84620p 0 84680p {vdd} 90320p {vdd} 90380p 0 98320p 0 98380p {vdd} 112620p {vdd}
+ 112680p 0 118320p 0 118380p {vdd} 124620p {vdd} 124680p 0 126320p 0 126380p {vdd} 130320p {vdd}
+ 130380p 0 136620p 0 136680p {vdd} 138320p {vdd} 138380p 0 140620p 0 140680p {vdd} 142320p {vdd}
+ 142380p 0 146320p 0 146380p {vdd} 148620p {vdd} 148680p 0 150320p 0 150380p {vdd} 160620p {vdd}
+ 160680p 0 162320p 0 162380p {vdd} 164620p {vdd} 164680p 0 166320p 0 166380p {vdd} 168620p {vdd}
+ 168680p 0 170320p 0 170380p {vdd} 172620p {vdd} 172680p 0 180620p 0 180680p {vdd} 182320p {vdd}
+ 182380p 0 184620p 0 184680p {vdd} 188620p {vdd} 188680p 0 190320p 0 190380p {vdd} 198320p {vdd}
+ 198380p 0 202320p 0 202380p {vdd} 208620p {vdd} 208680p 0 212620p 0 212680p {vdd} 214320p {vdd}
+ 214380p 0 216620p 0 216680p {vdd} 218320p {vdd} 218380p 0 220620p 0 220680p {vdd} 224620p {vdd}
+ 224680p 0 228620p 0 228680p {vdd} 232620p {vdd} 232680p 0 242320p 0 242380p {vdd} 246320p {vdd}
+ 246380p 0 248620p 0 248680p {vdd} 252620p {vdd} 252680p 0 254320p 0 254380p {vdd} 256620p {vdd}
+ 256680p 0 258320p 0 258380p {vdd} 264620p {vdd} 264680p 0 266320p 0 266380p {vdd} 268620p {vdd}
+ 268680p 0 274320p 0 274380p {vdd} 278320p {vdd} 278380p 0 282320p 0 282380p {vdd})
vsd1 sd1 0 pwl(
+ 0p 0 8570p 0 8630p {vdd} 10870p {vdd} 10930p 0 14870p 0 14930p {vdd} 16570p {vdd}
+ 16630p 0 20570p 0 20630p {vdd} 24570p {vdd} 24630p 0 26870p 0 26930p {vdd} 30870p {vdd}
+ 30930p 0 32570p 0 32630p {vdd} 34870p {vdd} 34930p 0 36570p 0 36630p {vdd} 40570p {vdd}
+ 40630p 0 42870p 0 42930p {vdd} 50870p {vdd} 50930p 0 52570p 0 52630p {vdd} 56570p {vdd}
+ 56630p 0 62870p 0 62930p {vdd} 66870p {vdd} 66930p 0 68570p 0 68630p {vdd} 70870p {vdd}
+ 70930p 0 74870p 0 74930p {vdd} 76570p {vdd} 76630p 0 78870p 0 78930p {vdd} 84570p {vdd}
+ 84630p 0 86870p 0 86930p {vdd} 92570p {vdd} 92630p 0 96570p 0 96630p {vdd} 100570p {vdd}
+ 100630p 0 104570p 0 104630p {vdd} 106870p {vdd} 106930p 0 108570p 0 108630p {vdd} 110870p {vdd}
+ 110930p 0 112570p 0 112630p {vdd} 114870p {vdd} 114930p 0 116570p 0 116630p {vdd} 130870p {vdd}
+ 130930p 0 142870p 0 142930p {vdd} 144570p {vdd} 144630p 0 154870p 0 154930p {vdd} 158870p {vdd}
+ 158930p 0 166870p 0 166930p {vdd} 168570p {vdd} 168630p 0 170870p 0 170930p {vdd} 172570p {vdd}
+ 172630p 0 178870p 0 178930p {vdd} 186870p {vdd} 186930p 0 190870p 0 190930p {vdd} 192570p {vdd}
+ 192630p 0 198870p 0 198930p {vdd} 200570p {vdd} 200630p 0 202870p 0 202930p {vdd} 206870p {vdd}
+ 206930p 0 210870p 0 210930p {vdd} 216570p {vdd} 216630p 0 218870p 0 218930p {vdd} 220570p {vdd}
+ 220630p 0 222870p 0 222930p {vdd} 224570p {vdd} 224630p 0 228570p 0 228630p {vdd} 238870p {vdd}
+ 238930p 0 240570p 0 240630p {vdd} 242870p {vdd} 242930p 0 250870p 0 250930p {vdd} 256570p {vdd}
+ 256630p 0 262870p 0 262930p {vdd} 264570p {vdd} 264630p 0 268570p 0 268630p {vdd} 270870p {vdd}
+ 270930p 0 274870p 0 274930p {vdd} 278870p {vdd} 278930p 0 280570p 0 280630p {vdd})
vse1 se1 0 pwl(
+ 0p 0 5120p 0 5180p {vdd} 6820p {vdd} 6880p 0 10820p 0 10880p {vdd} 18820p {vdd}
+ 18880p 0 21120p 0 21180p {vdd} 26820p {vdd} 26880p 0 34820p 0 34880p {vdd} 49120p {vdd}
+ 49180p 0 54820p 0 54880p {vdd} 61120p {vdd} 61180p 0 62820p 0 62880p {vdd} 66820p {vdd}
+ 66880p 0 73120p 0 73180p {vdd} 74820p {vdd} 74880p 0 77120p 0 77180p {vdd} 78820p {vdd}
+ 78880p 0 82820p 0 82880p {vdd} 85120p {vdd} 85180p 0 86820p 0 86880p {vdd} 97120p {vdd}
+ 97180p 0 98820p 0 98880p {vdd} 101120p {vdd} 101180p 0 102820p 0 102880p {vdd} 105120p {vdd}
+ 105180p 0 106820p 0 106880p {vdd} 109120p {vdd} 109180p 0 117120p 0 117180p {vdd} 118820p {vdd}
+ 118880p 0 121120p 0 121180p {vdd} 125120p {vdd} 125180p 0 126820p 0 126880p {vdd} 134820p {vdd}
+ 134880p 0 138820p 0 138880p {vdd} 145120p {vdd} 145180p 0 149120p 0 149180p {vdd} 150820p {vdd}
+ 150880p 0 153120p 0 153180p {vdd} 154820p {vdd} 154880p 0 157120p 0 157180p {vdd} 161120p {vdd}
+ 161180p 0 165120p 0 165180p {vdd} 169120p {vdd} 169180p 0 178820p 0 178880p {vdd} 182820p {vdd}
+ 182880p 0 185120p 0 185180p {vdd} 189120p {vdd} 189180p 0 190820p 0 190880p {vdd} 193120p {vdd}
+ 193180p 0 194820p 0 194880p {vdd} 201120p {vdd} 201180p 0 202820p 0 202880p {vdd} 205120p {vdd}
+ 205180p 0 210820p 0 210880p {vdd} 214820p {vdd} 214880p 0 218820p 0 218880p {vdd} 221120p {vdd}
+ 221180p 0 226820p 0 226880p {vdd} 229120p {vdd} 229180p 0 241120p 0 241180p {vdd} 242820p {vdd}
+ 242880p 0 246820p 0 246880p {vdd} 249120p {vdd} 249180p 0 253120p 0 253180p {vdd} 257120p {vdd}
+ 257180p 0 258820p 0 258880p {vdd} 261120p {vdd} 261180p 0 265120p 0 265180p {vdd} 273120p {vdd}
+ 273180p 0 274820p 0 274880p {vdd} 281120p {vdd} 281180p 0)
vsd2 sd2 0 pwl(
+ 0p 0 5070p 0 5130p {vdd} 7370p {vdd} 7430p 0 11370p 0 11430p {vdd} 13070p {vdd}
+ 13130p 0 15370p 0 15430p {vdd} 21070p {vdd} 21130p 0 23370p 0 23430p {vdd} 29070p {vdd}
+ 29130p 0 33070p 0 33130p {vdd} 37070p {vdd} 37130p 0 41070p 0 41130p {vdd} 43370p {vdd}
+ 43430p 0 45070p 0 45130p {vdd} 47370p {vdd} 47430p 0 49070p 0 49130p {vdd} 51370p {vdd}
+ 51430p 0 53070p 0 53130p {vdd} 67370p {vdd} 67430p 0 79370p 0 79430p {vdd} 81070p {vdd}
+ 81130p 0 91370p 0 91430p {vdd} 95370p {vdd} 95430p 0 103370p 0 103430p {vdd} 105070p {vdd}
+ 105130p 0 107370p 0 107430p {vdd} 109070p {vdd} 109130p 0 115370p 0 115430p {vdd} 123370p {vdd}
+ 123430p 0 127370p 0 127430p {vdd} 129070p {vdd} 129130p 0 135370p 0 135430p {vdd} 137070p {vdd}
+ 137130p 0 139370p 0 139430p {vdd} 143370p {vdd} 143430p 0 147370p 0 147430p {vdd} 153070p {vdd}
+ 153130p 0 155370p 0 155430p {vdd} 157070p {vdd} 157130p 0 159370p 0 159430p {vdd} 161070p {vdd}
+ 161130p 0 165070p 0 165130p {vdd} 175370p {vdd} 175430p 0 177070p 0 177130p {vdd} 179370p {vdd}
+ 179430p 0 187370p 0 187430p {vdd} 193070p {vdd} 193130p 0 199370p 0 199430p {vdd} 201070p {vdd}
+ 201130p 0 205070p 0 205130p {vdd} 207370p {vdd} 207430p 0 211370p 0 211430p {vdd} 215370p {vdd}
+ 215430p 0 217070p 0 217130p {vdd} 221070p {vdd} 221130p 0 223370p 0 223430p {vdd} 225070p {vdd}
+ 225130p 0 227370p 0 227430p {vdd} 231370p {vdd} 231430p 0 233070p 0 233130p {vdd} 241070p {vdd}
+ 241130p 0 243370p 0 243430p {vdd} 247370p {vdd} 247430p 0 253070p 0 253130p {vdd} 257070p {vdd}
+ 257130p 0 259370p 0 259430p {vdd} 261070p {vdd} 261130p 0 265070p 0 265130p {vdd} 267370p {vdd}
+ 267430p 0 269070p 0 269130p {vdd} 275370p {vdd} 275430p 0 277070p 0 277130p {vdd} 283370p {vdd}
+ 283430p 0)
vse2 se2 0 pwl(
+ 0p 0 9620p 0 9680p {vdd} 11320p {vdd} 11380p 0 13620p 0 13680p {vdd} 15320p {vdd}
+ 15380p 0 19320p 0 19380p {vdd} 21620p {vdd} 21680p 0 23320p 0 23380p {vdd} 33620p {vdd}
+ 33680p 0 35320p 0 35380p {vdd} 37620p {vdd} 37680p 0 39320p 0 39380p {vdd} 41620p {vdd}
+ 41680p 0 43320p 0 43380p {vdd} 45620p {vdd} 45680p 0 53620p 0 53680p {vdd} 55320p {vdd}
+ 55380p 0 57620p 0 57680p {vdd} 61620p {vdd} 61680p 0 63320p 0 63380p {vdd} 71320p {vdd}
+ 71380p 0 75320p 0 75380p {vdd} 81620p {vdd} 81680p 0 85620p 0 85680p {vdd} 87320p {vdd}
+ 87380p 0 89620p 0 89680p {vdd} 91320p {vdd} 91380p 0 93620p 0 93680p {vdd} 97620p {vdd}
+ 97680p 0 101620p 0 101680p {vdd} 105620p {vdd} 105680p 0 115320p 0 115380p {vdd} 119320p {vdd}
+ 119380p 0 121620p 0 121680p {vdd} 125620p {vdd} 125680p 0 127320p 0 127380p {vdd} 129620p {vdd}
+ 129680p 0 131320p 0 131380p {vdd} 137620p {vdd} 137680p 0 139320p 0 139380p {vdd} 141620p {vdd}
+ 141680p 0 147320p 0 147380p {vdd} 151320p {vdd} 151380p 0 155320p 0 155380p {vdd} 157620p {vdd}
+ 157680p 0 163320p 0 163380p {vdd} 165620p {vdd} 165680p 0 177620p 0 177680p {vdd} 179320p {vdd}
+ 179380p 0 183320p 0 183380p {vdd} 185620p {vdd} 185680p 0 189620p 0 189680p {vdd} 193620p {vdd}
+ 193680p 0 195320p 0 195380p {vdd} 197620p {vdd} 197680p 0 201620p 0 201680p {vdd} 209620p {vdd}
+ 209680p 0 211320p 0 211380p {vdd} 217620p {vdd} 217680p 0 225620p 0 225680p {vdd} 239320p {vdd}
+ 239380p 0 245620p 0 245680p {vdd} 251320p {vdd} 251380p 0 253620p 0 253680p {vdd} 257620p {vdd}
+ 257680p 0 263320p 0 263380p {vdd} 265620p {vdd} 265680p 0 267320p 0 267380p {vdd} 269620p {vdd}
+ 269680p 0 273620p 0 273680p {vdd} 275320p {vdd} 275380p 0 277620p 0 277680p {vdd})
vsd3 sd3 0 pwl(
+ 0p 0 15870p 0 15930p {vdd} 17570p {vdd} 17630p 0 27870p 0 27930p {vdd} 31870p {vdd}
+ 31930p 0 39870p 0 39930p {vdd} 41570p {vdd} 41630p 0 43870p 0 43930p {vdd} 45570p {vdd}
+ 45630p 0 51870p 0 51930p {vdd} 59870p {vdd} 59930p 0 63870p 0 63930p {vdd} 65570p {vdd}
+ 65630p 0 71870p 0 71930p {vdd} 73570p {vdd} 73630p 0 75870p 0 75930p {vdd} 79870p {vdd}
+ 79930p 0 83870p 0 83930p {vdd} 89570p {vdd} 89630p 0 91870p 0 91930p {vdd} 93570p {vdd}
+ 93630p 0 95870p 0 95930p {vdd} 97570p {vdd} 97630p 0 101570p 0 101630p {vdd} 111870p {vdd}
+ 111930p 0 113570p 0 113630p {vdd} 115870p {vdd} 115930p 0 123870p 0 123930p {vdd} 129570p {vdd}
+ 129630p 0 135870p 0 135930p {vdd} 137570p {vdd} 137630p 0 141570p 0 141630p {vdd} 143870p {vdd}
+ 143930p 0 147870p 0 147930p {vdd} 151870p {vdd} 151930p 0 153570p 0 153630p {vdd} 157570p {vdd}
+ 157630p 0 159870p 0 159930p {vdd} 161570p {vdd} 161630p 0 163870p 0 163930p {vdd} 167870p {vdd}
+ 167930p 0 169570p 0 169630p {vdd} 177570p {vdd} 177630p 0 179870p 0 179930p {vdd} 183870p {vdd}
+ 183930p 0 189570p 0 189630p {vdd} 193570p {vdd} 193630p 0 195870p 0 195930p {vdd} 197570p {vdd}
+ 197630p 0 201570p 0 201630p {vdd} 203870p {vdd} 203930p 0 205570p 0 205630p {vdd} 211870p {vdd}
+ 211930p 0 213570p 0 213630p {vdd} 219870p {vdd} 219930p 0 223870p 0 223930p {vdd} 227870p {vdd}
+ 227930p 0 231870p 0 231930p {vdd} 233570p {vdd} 233630p 0 235870p 0 235930p {vdd} 237570p {vdd}
+ 237630p 0 239870p 0 239930p {vdd} 241570p {vdd} 241630p 0 243870p 0 243930p {vdd} 257570p {vdd}
+ 257630p 0 269570p 0 269630p {vdd} 271870p {vdd} 271930p 0 281570p 0 281630p {vdd})
vse3 se3 0 pwl(
+ 0p {vdd} 7820p {vdd} 7880p 0 11820p 0 11880p {vdd} 18120p {vdd} 18180p 0 22120p 0
+ 22180p {vdd} 23820p {vdd} 23880p 0 26120p 0 26180p {vdd} 27820p {vdd} 27880p 0 30120p 0
+ 30180p {vdd} 34120p {vdd} 34180p 0 38120p 0 38180p {vdd} 42120p {vdd} 42180p 0 51820p 0
+ 51880p {vdd} 55820p {vdd} 55880p 0 58120p 0 58180p {vdd} 62120p {vdd} 62180p 0 63820p 0
+ 63880p {vdd} 66120p {vdd} 66180p 0 67820p 0 67880p {vdd} 74120p {vdd} 74180p 0 75820p 0
+ 75880p {vdd} 78120p {vdd} 78180p 0 83820p 0 83880p {vdd} 87820p {vdd} 87880p 0 91820p 0
+ 91880p {vdd} 94120p {vdd} 94180p 0 99820p 0 99880p {vdd} 102120p {vdd} 102180p 0 114120p 0
+ 114180p {vdd} 115820p {vdd} 115880p 0 119820p 0 119880p {vdd} 122120p {vdd} 122180p 0 126120p 0
+ 126180p {vdd} 130120p {vdd} 130180p 0 131820p 0 131880p {vdd} 134120p {vdd} 134180p 0 138120p 0
+ 138180p {vdd} 146120p {vdd} 146180p 0 147820p 0 147880p {vdd} 154120p {vdd} 154180p 0 162120p 0
+ 162180p {vdd} 175820p {vdd} 175880p 0 182120p 0 182180p {vdd} 187820p {vdd} 187880p 0 190120p 0
+ 190180p {vdd} 194120p {vdd} 194180p 0 199820p 0 199880p {vdd} 202120p {vdd} 202180p 0 203820p 0
+ 203880p {vdd} 206120p {vdd} 206180p 0 210120p 0 210180p {vdd} 211820p {vdd} 211880p 0 214120p 0
+ 214180p {vdd} 223820p {vdd} 223880p 0 226120p 0 226180p {vdd} 227820p {vdd} 227880p 0 230120p 0
+ 230180p {vdd} 231820p {vdd} 231880p 0 234120p 0 234180p {vdd} 235820p {vdd} 235880p 0 243820p 0
+ 243880p {vdd} 246120p {vdd} 246180p 0 247820p 0 247880p {vdd} 251820p {vdd} 251880p 0 254120p 0
+ 254180p {vdd} 262120p {vdd} 262180p 0 266120p 0 266180p {vdd} 271820p {vdd} 271880p 0 275820p 0
+ 275880p {vdd} 278120p {vdd} 278180p 0 279820p 0 279880p {vdd} 282120p {vdd} 282180p 0 283820p 0
+ 283880p {vdd})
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
xrefdiv ckref ref125 vdivide 0 refdiv

* wire and logic loads as in the lane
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
cwclk250 clk250 0 20f
cwckref ckref 0 10f
clclk250 clk250 0 45f
clclk125 clk125 0 45f
clref125 ref125 0 45f

* output wire to the logic, 35 fF, and a register input, 5 fF
cdata0 data0 0 40f
cdata1 data1 0 40f
cdata2 data2 0 40f
cdata3 data3 0 40f
cdata4 data4 0 40f
cdata5 data5 0 40f
cdata6 data6 0 40f
cdata7 data7 0 40f
cedge0 edge0 0 40f
cedge1 edge1 0 40f
cedge2 edge2 0 40f
cedge3 edge3 0 40f
cedge4 edge4 0 40f
cedge5 edge5 0 40f
cedge6 edge6 0 40f
cedge7 edge7 0 40f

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
wrdata retime.txt v(ck0) v(ck5) v(ckref) v(xretime.early) v(xretime.late) v(clk500) v(clkdiv)
+ v(clk250) v(clk125) v(ref125)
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
