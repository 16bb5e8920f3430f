
-> do
    Metal1.dup
end.().output("M1.b", "Min. Metal1 space or notch = @m1b@")
-> do
    LBE.dup
end.().output("LBE.b", "Max. LBE width = @lbeb@")
