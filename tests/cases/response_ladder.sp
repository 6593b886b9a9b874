response measure on the doubly terminated 0.5 dB Chebyshev prototype at 5.003 MHz
* g = 1.7058 1.2296 2.5408 1.2296 1.7058 at a 4.723 MHz ripple band, Rs = RL = 10 kOhm.
* The source EMF is doubled, so the passband is 0 dB.
vdrive drive 0 dc 0 ac 2
rsource drive n1 10k
c1 n1 0 5.748p
l2 n1 n3 {1.2296 * 10e3 / (2 * 3.14159265358979 * 4.723e6)}
c3 n3 0 8.562p
l4 n3 n5 {1.2296 * 10e3 / (2 * 3.14159265358979 * 4.723e6)}
c5 n5 0 5.748p
rterm n5 0 10k
eoutp outp 0 n5 0 0.5
eoutn outn 0 n5 0 -0.5
.include ../../benches/response.inc
.control
echo "fc_mhz = $&fc_mhz"
echo "gain1m_db = $&gain1m_db"
echo "ripple_db = $&ripple_db"
echo "rej2fc_db = $&rej2fc_db"
.endc
.end
