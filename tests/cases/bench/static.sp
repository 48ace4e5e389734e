* ---- static state {tag}: {pin} = {level} (Liberty when "{when}")
V{tag}dd vdd_{tag} 0 {vdd}
X{tag} {ports} {cell}
