# writes the regulator leaf schematics, cells/reg_*.sch; run from the project root

PINS = {
 'nfet': {'D':(20,-30),'G':(-20,0),'S':(20,30),'B':(20,0)},
 'pfet': {'D':(20,30),'G':(-20,0),'S':(20,-30),'B':(20,0)},
 'res':  {'P':(0,-30),'M':(0,30),'B':(-20,0)},
 'cap':  {'c0':(0,-30),'c1':(0,30)},
}
SYM = {'nfet_01v8':'nfet','nfet_01v8_lvt':'nfet','pfet_01v8':'pfet','pfet_01v8_lvt':'pfet',
       'res_high_po':'res','cap_mim_m3_1':'cap','cap_mim_m3_2':'cap'}
def fmt(x):
    s = ('%.4f' % x).rstrip('0').rstrip('.')
    return s
def fet_attrs(w, l, nf, mult):
    wf = w/nf
    ad = ((nf+1)//2)*wf*0.29; as_ = ((nf+2)//2)*wf*0.29
    pd = 2*((nf+1)//2)*(wf+0.29); ps = 2*((nf+2)//2)*(wf+0.29)
    return (f"W={fmt(w)} L={fmt(l)} nf={nf} ad={fmt(ad)} as={fmt(as_)} pd={fmt(pd)} ps={fmt(ps)}\n"
            f"nrd={fmt(0.29/w)} nrs={fmt(0.29/w)} sa=0 sb=0 sd=0 mult={mult}")
class Sheet:
    def __init__(self):
        self.lines = []; self.n = 0
    def pin(self, kind, name, x, y):
        self.n += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.n} lab={name}}}")
    def label(self, net, x, y, left):
        self.n += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if not left else 0} {{name=l{self.n} lab={net}}}")
    def text(self, s, x, y):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 0.25 0.25 {{}}")
    def device(self, model, name, nets, x, y, reason, w=1, l=1, nf=1, mult=1):
        kind = SYM[model]
        if kind in ('nfet','pfet'):
            attrs = f"name={name}\n" + fet_attrs(w, l, nf, mult) + f"\nmodel={model}\nspiceprefix=X"
        elif kind == 'res':
            attrs = f"name={name}\nW={fmt(w)}\nL={fmt(l)}\nmodel={model}\nspiceprefix=X\nmult={mult}"
        else:
            attrs = f"name={name} model={model} W={fmt(w)} L={fmt(l)} MF={mult} spiceprefix=X"
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}")
        for p,(dx,dy) in PINS[kind].items():
            self.label(nets[p], x+dx, y+dy, left=(dx < 0))
        if reason:
            self.text(reason, x+60, y-20)
    def write(self, path):
        head = ("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                "T {written by scripts/regulator_schematics.py} -400 -1400 0 0 0.25 0.25 {}\n")
        open(path, 'w').write(head + "\n".join(self.lines) + "\n")


P = dict(w_in=8, nf_in=2, l_in=0.5, w_mir=24, nf_mir=6, l_mir=0.35, w_tail=20, nf_tail=4, l_tail=1,
         w_bias=2, l_bias=1, l_rbias=26, w_pass=256, nf_pass=64, l_pass=0.5, w_hold=24, hold_mf=2,
         w_sinkr=8, l_sinkr=10, w_sinksw=20, n_mim=150, n_mim2=150, n_mos=1200, l_bleed=66, w_down=20)

def core():
    s = Sheet()
    for i,(k,n) in enumerate([('iopin','vdda'),('iopin','vssa'),('ipin','vref'),('ipin','fb'),('ipin','en'),
                              ('ipin','en_n'),('ipin','hold_n'),('iopin','vcmp')]):
        s.pin(k, n, -400, -600 + 30*i)
    s.text('bias', -200, -700)
    s.device('pfet_01v8','Mbias_switch',dict(D='bias_top',G='en_n',S='vdda',B='vdda'),-100,-600,
             'opens the bias path when disabled',w=2,l=0.15)
    s.device('res_high_po','Rbias',dict(P='bias_top',M='bias',B='vssa'),-100,-450,
             'about 33 uA at 1.8 V',w=0.35,l=P['l_rbias'])
    s.device('nfet_01v8','Mbias_diode',dict(D='bias',G='bias',S='vssa',B='vssa'),-100,-300,
             'long channel for a steady mirror ratio',w=P['w_bias'],l=P['l_bias'])
    s.device('nfet_01v8','Mbias_off',dict(D='bias',G='en_n',S='vssa',B='vssa'),-100,-150,
             'holds the tail off when disabled',w=0.42,l=0.15)
    s.text('amplifier', 500, -700)
    s.device('nfet_01v8','Mtail',dict(D='tail',G='bias',S='vssa',B='vssa'),600,-150,
             'ten times the bias for a fast pass-gate pole',w=P['w_tail'],l=P['l_tail'],nf=P['nf_tail'])
    s.device('nfet_01v8_lvt','Mfeedback',dict(D='mirror',G='fb',S='tail',B='vssa'),500,-300,
             'about 1 mS, for low gain at high current',w=P['w_in'],l=P['l_in'],nf=P['nf_in'])
    s.device('nfet_01v8_lvt','Mreference',dict(D='gate',G='hold',S='tail',B='vssa'),900,-300,
             'matches Mfeedback',w=P['w_in'],l=P['l_in'],nf=P['nf_in'])
    s.device('pfet_01v8_lvt','Mmirror_diode',dict(D='mirror',G='mirror',S='vdda',B='vdda'),500,-500,
             'wide, so the pass gate can rise near vdda',w=P['w_mir'],l=P['l_mir'],nf=P['nf_mir'])
    s.device('pfet_01v8_lvt','Mmirror',dict(D='gate',G='mirror',S='vdda',B='vdda'),900,-500,
             'matches Mmirror_diode',w=P['w_mir'],l=P['l_mir'],nf=P['nf_mir'])
    s.text('pass device and power gate', 1300, -700)
    s.device('pfet_01v8_lvt','Mpass',dict(D='vcmp',G='gate',S='vdda',B='vdda'),1400,-500,
             'wide for start-up and dropout at ss 1.71 V code 31, L above minimum to cut hot leakage',
             w=P['w_pass'],l=P['l_pass'],nf=P['nf_pass'])
    s.device('pfet_01v8','Mgate_up',dict(D='gate',G='en',S='vdda',B='vdda'),1400,-650,
             'turns the pass device off when disabled',w=1,l=0.15)
    s.device('nfet_01v8','Mrail_down',dict(D='vcmp',G='en_n',S='vssa',B='vssa'),1400,-300,
             'empties the output capacitor in about 200 ns',w=P['w_down'],l=0.15,nf=4)
    s.text('reference hold', 1900, -700)
    s.device('pfet_01v8_lvt','Mhold',dict(D='hold',G='hold_n',S='vref',B='vdda'),2000,-500,
             'settles the hold capacitor within a few 1.2 ns hold pulses, so start-up at ss stays inside 300 ns',w=P['w_hold'],l=0.35)
    s.device('cap_mim_m3_1','Chold',dict(c0='hold',c1='vssa'),2000,-300,
             'about 3.6 pF',w=30,l=30,mult=P['hold_mf'])
    s.device('nfet_01v8','Mhold_clear',dict(D='hold',G='en_n',S='vssa',B='vssa'),2000,-150,
             'empties the hold capacitor, so every start ramps the reference',w=0.42,l=0.15)
    return s

def string():
    a, b = 379.7, 324.8
    bottom = 45.0
    total = 8*(a + b*bottom)/0.75
    f = [1.2/(1.2 + 0.4*n/31) for n in range(32)]
    s = Sheet()
    pins = [('iopin','top'),('iopin','vssa')] + [('opin',f'tap{n}') for n in range(1,32)]
    for i,(k,n) in enumerate(pins):
        s.pin(k, n, -400, -1200 + 30*i)
    s.text('tap n sits at 1.2 / (1.2 + 0.4 n / 31) of the string, and each segment is sized from R = 379.7 + 324.8 L ohm at W = 1 um', -200, -1300)
    nodes = ['top'] + [f'tap{n}' for n in range(1,32)]
    for n in range(31):
        L = round((total*(f[n]-f[n+1]) - a)/b, 2)
        s.device('res_high_po', f'Rsegment{n}', dict(P=nodes[n], M=nodes[n+1], B='vssa'), 0 + 200*(n % 8), -1100 + 200*(n//8), '', w=1, l=L)
    chain = ['tap31'] + [f'bottom{k}' for k in range(1,8)] + ['vssa']
    for k in range(8):
        s.device('res_high_po', f'Rbottom{k}', dict(P=chain[k], M=chain[k+1], B='vssa'), 200*k, -200, '', w=1, l=bottom)
    s.text('bottom three quarters of the string, eight equal parts', 0, -280)
    s.device('res_high_po', 'Rbleed', dict(P='top', M='vssa', B='vssa'), 1800, -200,
             'about 60 uA of least load, above the pass device leakage at ff 100 C', w=1, l=P['l_bleed'])
    return s

def select():
    s = Sheet()
    for i,(k,n) in enumerate([('iopin','vdda'),('iopin','vssa'),('ipin','zero'),('ipin','one'),('ipin','select'),('ipin','select_n'),('opin','out')]):
        s.pin(k, n, -400, -300 + 30*i)
    s.device('pfet_01v8_lvt','Mzero_p',dict(D='out',G='select',S='zero',B='vdda'),0,-200,
             'carries no dc current and passes 1.2 V with full drive',w=1,l=0.35)
    s.device('nfet_01v8_lvt','Mzero_n',dict(D='zero',G='select_n',S='out',B='vssa'),0,-50,
             'passes the low taps while the rail starts',w=0.42,l=0.15)
    s.device('pfet_01v8_lvt','Mone_p',dict(D='out',G='select_n',S='one',B='vdda'),400,-200,'',w=1,l=0.35)
    s.device('nfet_01v8_lvt','Mone_n',dict(D='one',G='select',S='out',B='vssa'),400,-50,'',w=0.42,l=0.15)
    return s

def capacitor():
    s = Sheet()
    for i,(k,n) in enumerate([('iopin','vcmp'),('iopin','vssa')]):
        s.pin(k, n, -400, -300 + 30*i)
    s.device('cap_mim_m3_1','Cmim',dict(c0='vcmp',c1='vssa'),0,-200,
             'about 270 pF above the MOS capacitor, top plate on metal 4, metal 3 on ground',w=30,l=30,mult=P['n_mim'])
    s.device('cap_mim_m3_2','Cmim2',dict(c0='vssa',c1='vcmp'),600,-200,
             'about 270 pF over the same area; its bottom plate is the metal 4 that Cmim tops, so vcmp, with metal 5 on ground',w=30,l=30,mult=P['n_mim2'])
    s.device('nfet_01v8','Cmos',dict(D='vssa',G='vcmp',S='vssa',B='vssa'),300,-200,
             'about 940 pF, with L of 5 um to keep the channel resistance low at 125 MHz',w=20,l=5,mult=P['n_mos'])
    return s

def sink():
    s = Sheet()
    for i,(k,n) in enumerate([('iopin','vcmp'),('iopin','vssa'),('ipin','sink')]):
        s.pin(k, n, -400, -300 + 30*i)
    s.device('res_high_po','Rsink',dict(P='vcmp',M='drain',B='vssa'),0,-250,
             'about 2.7 mA at 1.4 V',w=P['w_sinkr'],l=P['l_sinkr'])
    s.device('nfet_01v8','Msink',dict(D='drain',G='sink',S='vssa',B='vssa'),0,-100,
             'small against Rsink when on',w=P['w_sinksw'],l=0.15,nf=4)
    return s

if __name__ == '__main__':
    core().write('cells/reg_core.sch')
    string().write('cells/reg_string.sch')
    select().write('cells/reg_select.sch')
    capacitor().write('cells/reg_capacitor.sch')
    sink().write('cells/reg_sink.sch')
