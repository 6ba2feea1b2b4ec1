cd /work/karlin && bash -e -o pipefail -c 'python3 benches/rangestep.py'
