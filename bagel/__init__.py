# BAGEL Python tools
