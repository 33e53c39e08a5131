# rr_opamp: the rail-to-rail-input class-AB amplifier. Connections only; every size lives in sizes.tcl.
set ports        {inp inn out ibias vdd vss}
set devices {
    bias_diode        {d ibias   g ibias   s vss     b vss}
    pbias_sink        {d pbias   g ibias   s vss     b vss}
    pbias_diode       {d pbias   g pbias   s vdd     b vdd}

    ptail             {d tailp   g pbias   s vdd     b vdd}
    pin_minus         {d foldn1  g inn     s tailp   b tailp}
    pin_plus          {d foldn2  g inp     s tailp   b tailp}
    switch            {d steered g vswitch s tailp   b tailp}
    switch_diode      {d steered g steered s vss     b vss}
    ntail             {d tailn   g steered s vss     b vss}
    nin_minus         {d foldp1  g inn     s tailn   b vss}
    nin_plus          {d foldp2  g inp     s tailn   b vss}
    switch_source     {d vswitch g pbias   s vdd     b vdd}
    switch_ref        {d vswitch g vswitch s vss     b vss}

    psource_minus     {d foldp1  g pbias   s vdd     b vdd}
    psource_plus      {d foldp2  g pbias   s vdd     b vdd}
    pcascode_minus    {d upper   g pcas    s foldp1  b vdd}
    pcascode_plus     {d gatea   g pcas    s foldp2  b vdd}
    float_n           {d upper   g vbn     s lower   b vss}
    float_p           {d lower   g vbp     s upper   b vdd}
    classab_n         {d gatea   g vbn     s gaten   b vss}
    classab_p         {d gaten   g vbp     s gatea   b vdd}
    ncascode_minus    {d lower   g ncas    s foldn1  b vss}
    ncascode_plus     {d gaten   g ncas    s foldn2  b vss}
    nsink_minus       {d foldn1  g lower   s vss     b vss}
    nsink_plus        {d foldn2  g lower   s vss     b vss}

    pcas_sink         {d pcas    g ibias   s vss     b vss}
    pcas_ref          {d pcas    g pcas    s vdd     b vdd}
    ncas_source       {d ncas    g pbias   s vdd     b vdd}
    ncas_ref          {d ncas    g ncas    s vss     b vss}

    vbn_source        {d vbn     g pbias   s vdd     b vdd}
    vbn_ref_upper     {d vbn     g vbn     s vbnmid  b vss}
    vbn_ref_lower     {d vbnmid  g vbnmid  s vss     b vss}
    vbp_ref_out       {d refa    g refa    s vdd     b vdd}
    vbp_sink_a        {d refa    g ibias   s vss     b vss}
    vbp_ref_follower  {d refb    g refb    s refa    b refa}
    vbp_source_b      {d refb    g pbias   s vdd     b vdd}
    vbp_ref_upper     {d vbp     g vbp     s refb    b vdd}
    vbp_sink          {d vbp     g ibias   s vss     b vss}

    follower          {d vdd     g gatea   s gatep   b gatep}
    follower_sink     {d gatep   g ibias   s vss     b vss}
    out_p             {d out     g gatep   s vdd     b vdd}
    out_n             {d out     g gaten   s vss     b vss}
}
# The cascode and class-AB gates hang on 0.1 to 0.2 uA diodes, which
# hold them only at DC; each gets a MIM to its rail so that it stays an
# AC ground up through the loop's crossings.
set capacitors {
    miller            {c0 out    c1 foldn2}
    ncas_bypass       {c0 ncas   c1 vss}
    pcas_bypass       {c0 pcas   c1 vdd}
    vbn_bypass        {c0 vbn    c1 vss}
    vbp_bypass        {c0 vbp    c1 vss}
}
