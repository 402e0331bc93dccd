"""Channel model: gain, poles, noise and low corner against trim code"""
