* ---- {tag}: {what}
V{tag}dd vdd_{tag} 0 {vdd}
V{tag}clk clk_{tag} 0 PWL({clk})
V{tag}d d_{tag} 0 PWL({d})
X{tag} {ports} {cell}
{loads}
