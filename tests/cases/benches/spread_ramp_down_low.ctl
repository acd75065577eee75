      if ramp = 3
        let start = start - 0.015
      end
